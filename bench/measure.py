# ---------------------------------------------------------------------------
# measure.py    figures of the ADC benches from their waveforms
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from model import transfer

WAVES = "waves.txt"
WORD_DELAY = 200e-9

# x2' is read this long before STROBE crosses mid-supply, while ota2 still
# holds it and before the comparator's kickback reaches it.
STROBE_LEAD = 2e-9

# A decision is judged only where |x2'| exceeds this band. The comparator
# resolves 50 uV at tt and 200 uV at slow_cold at reltol 1e-5, but the loop
# benches run at the default reltol of 1e-3, where its regeneration nodes
# converge only to about 1.8 mV and 1 mV decisions can go either way. A
# decision within 2 mV of zero therefore says nothing about the time step.
DEAD_BAND = 2e-3

# x1' and x2' of the circuit against the states of the 0.5 loop
X1_SCALE = 0.5
X2_SCALE = 0.4

# integrating cycles of the short offset read, which transfer records
# against the whole conversion
OFFSET_CYCLES = 64


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform table
# ---------------------------------------------------------------------------

def plain(name):
    """v(clk) and clk name one column."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [plain(name) for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    step = numpy.diff(data[:, 0])
    if numpy.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # wrdata prints ten digits, so two timepoints at a breakpoint can print
    # equal; the later one is kept
    data = data[numpy.append(step > 0, True)]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no column {name}") from None


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    above = value > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    if numpy.any(numpy.asarray(when) < time[0]) or numpy.any(numpy.asarray(when) > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return numpy.interp(when, time, value)


def words(table, level):
    """The word on D shortly after each rising edge of DONE, with that edge's time."""
    time = column(table, "time")
    done = crossings(time, column(table, "done"), level, "rise")
    if len(done) == 0:
        raise MeasureError("DONE never rises")
    sampled = at(time, column(table, "word"), done + WORD_DELAY)
    result = []
    for value in sampled:
        if abs(value - round(value)) > 1e-3 or not 0 <= round(value) <= 65535:
            raise MeasureError(f"D is not a settled 16-bit word ({value})")
        result.append(int(round(value)))
    return done, result


# ---------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------

def static_figures(inputs, words_read, vref=transfer.VREF):
    """Offset, gain error, endpoint-fit nonlinearity and code errors of conversions at known inputs."""
    if len(inputs) != len(words_read):
        raise MeasureError(f"{len(words_read)} words for {len(inputs)} inputs")
    if len(inputs) < 3 or 0.0 not in inputs:
        raise MeasureError("the static figures need both ends and 0 V")
    pairs = sorted(zip(inputs, words_read))
    volts_in = numpy.array([pair[0] for pair in pairs])
    volts_out = numpy.array([transfer.word_to_volts(pair[1], vref) for pair in pairs])

    slope = (volts_out[-1] - volts_out[0]) / (volts_in[-1] - volts_in[0])
    fit = volts_out[0] + slope * (volts_in - volts_in[0])
    midpoint = (volts_out - fit)[1:-1]
    worst = midpoint[numpy.argmax(numpy.abs(midpoint))]

    errors = [abs(transfer.word_to_code(word, vref) - transfer.volts_to_code(volts))
              for volts, word in zip(inputs, words_read)]
    return {
        "offset_mv": volts_out[list(volts_in).index(0.0)] * 1e3,
        "gain_error_pct": abs(slope - 1.0) * 100.0,
        "inl_lsb": abs(worst) / transfer.LSB,
        "error_lsb": errors,
    }


# ---------------------------------------------------------------------------
# Conversion against its own bitstream
# ---------------------------------------------------------------------------

def bitstream_word(table, level, done_time):
    """S of the decisions that BIT held at the 256 rising CLK edges after RSTINT last fell.

    RSTINT falls just after the edge that starts integration, and DONE rises
    just after the 256th edge that follows, which loads the word.
    """
    time = column(table, "time")
    resets = crossings(time, column(table, "rstint"), level, "fall")
    resets = resets[resets < done_time]
    if len(resets) == 0:
        raise MeasureError("RSTINT never falls before DONE")
    rises = crossings(time, column(table, "clk"), level, "rise")
    rises = rises[rises > resets[-1]][:transfer.CYCLES]
    if len(rises) < transfer.CYCLES or rises[-1] > done_time:
        raise MeasureError("fewer than 256 rising CLK edges between RSTINT and DONE")
    bits = [int(value > level) for value in at(time, column(table, "bit"), rises)]
    return transfer.decimate(bits)


# ---------------------------------------------------------------------------
# Decisions against the second integrator
# ---------------------------------------------------------------------------

def decisions(table, level):
    """x2' before each strobe of an integrating cycle, with the BIT that the next rising CLK edge registers."""
    time = column(table, "time")
    strobes = crossings(time, column(table, "strobe"), level, "rise")
    strobes = strobes[strobes - STROBE_LEAD > time[0]]
    strobes = strobes[at(time, column(table, "rstint"), strobes) < level]
    rises = crossings(time, column(table, "clk"), level, "rise")
    following = numpy.searchsorted(rises, strobes)
    strobes, following = strobes[following < len(rises)], following[following < len(rises)]
    if len(strobes) == 0:
        raise MeasureError("no strobe in an integrating cycle")
    x2 = at(time, column(table, "x2"), strobes - STROBE_LEAD)
    bits = at(time, column(table, "bit"), rises[following]) > level
    return strobes, x2, bits


def decision_errors(x2, bits, band=DEAD_BAND):
    """Decisions outside the dead band whose BIT disagrees with the sign of x2'."""
    x2 = numpy.asarray(x2)
    bits = numpy.asarray(bits, dtype=bool)
    if x2.shape != bits.shape:
        raise MeasureError(f"{len(bits)} decisions for {len(x2)} values of x2'")
    judged = numpy.abs(x2) > band
    return int(numpy.count_nonzero(judged & ((x2 > 0) != bits))), int(numpy.count_nonzero(~judged))


def show_decisions(table, level):
    strobes, x2, bits = decisions(table, level)
    errors, ignored = decision_errors(x2, bits)
    wrong = (numpy.abs(x2) > DEAD_BAND) & ((x2 > 0) != bits)
    for when, value in list(zip(strobes[wrong], x2[wrong]))[:10]:
        print(f"* wrong decision at {when * 1e6:.3f} us, x2' {value * 1e3:+.3f} mV")
    print(f"* {len(x2)} decisions, {ignored} within {DEAD_BAND * 1e3:g} mV of zero")
    show("decision_errors", float(errors))


def supply_power(table, vdd, vref, start, stop):
    """Mean power that the VDD and VREF sources deliver between start and stop."""
    time = column(table, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    grid = numpy.linspace(start, stop, 20001)
    current = vdd * at(time, column(table, "ivdd"), grid) + vref * at(time, column(table, "ivref"), grid)
    return -numpy.trapezoid(current, grid) / (stop - start)


def clock_period(table, level):
    time = column(table, "time")
    rises = crossings(time, column(table, "clk"), level, "rise")
    if len(rises) < 3:
        raise MeasureError("CLK has too few edges")
    return float(numpy.median(numpy.diff(rises)))


# ---------------------------------------------------------------------------
# Offset from the residue
# ---------------------------------------------------------------------------

def differential(table, name):
    """A state as its own column, or from its two sides (x2p and x2n)."""
    if name in table:
        return table[name]
    return column(table, name + "p") - column(table, name + "n")


def residue_read(table, level, cycles, conversion=0):
    """Offsets of the loop, and the reading of a whole conversion, from the first cycles of a conversion.

    conversion counts the falls of RSTINT, one for each conversion. The
    result holds the first integrator's input (input), the second's step
    error in x2' (step_error), the reading of a whole conversion less its
    quantization error (conversion), the x2 read of these cycles alone from
    zero states (residue), the decisions, the final x2' and the start states.
    """
    time = column(table, "time")
    rstint = column(table, "rstint")
    releases = crossings(time, rstint, level, "fall")
    if not -len(releases) <= conversion < len(releases):
        raise MeasureError(f"RSTINT falls {len(releases)} times, so there is no conversion {conversion}")
    release = releases[conversion]
    period = clock_period(table, level)

    # Decisions in mid-P2, where BIT is held whichever CLK edge the decimator counts on
    falls = crossings(time, column(table, "clk"), level, "fall")
    falls = falls[falls > release][:cycles]
    if len(falls) < cycles:
        raise MeasureError(f"fewer than {cycles} integrating cycles after RSTINT falls")
    if falls[0] - release > period:
        raise MeasureError("the first integrating cycle has no P2 after RSTINT falls")
    middle = falls + period / 4
    if numpy.any(at(time, rstint, middle) > level):
        raise MeasureError(f"RSTINT rises within the first {cycles} integrating cycles")
    held = at(time, column(table, "bit"), middle)
    if numpy.any(numpy.abs(held - level) < level / 2):
        raise MeasureError("BIT is not at a logic level in mid-P2")
    bits = (held > level).astype(int)

    # x1' moves by several mV within each P1 and settles before P1 ends, and
    # the release of RST kicks both states by tens of mV, so x1' is always
    # read at the end of P1.
    x1 = differential(table, "x1")
    x2 = differential(table, "x2")
    start = (float(at(time, x1, falls[0] - STROBE_LEAD)), float(at(time, x2, falls[0] - STROBE_LEAD)))
    x1_last = float(at(time, x1, falls[-1] - STROBE_LEAD))

    # Final x2', before the strobe of the next cycle, or before RSTINT rises
    # if the conversion ends first, since RST then clears the integrators
    strobes = crossings(time, column(table, "strobe"), level, "rise")
    strobes = strobes[(strobes > falls[-1]) & (strobes < falls[-1] + period)]
    if len(strobes) == 0:
        raise MeasureError(f"no strobe after integrating cycle {cycles}")
    ends = crossings(time, rstint, level, "rise")
    ends = ends[ends > release]
    final = min(strobes[0], ends[0]) if len(ends) else strobes[0]
    x2_final = float(at(time, x2, final - STROBE_LEAD))

    loop_start = (start[0] / X1_SCALE, start[1] / X2_SCALE)
    volts, step_error = transfer.loop_offsets(
        bits, (loop_start[0], x1_last / X1_SCALE), (loop_start[1], x2_final / X2_SCALE))
    return {
        "input": volts,
        "step_error": step_error * X2_SCALE,
        "conversion": transfer.conversion_reading(volts, step_error, loop_start),
        "residue": transfer.residue_to_volts(bits, x2_final / X2_SCALE, cycles),
        "bits": bits,
        "x2": x2_final,
        "start": start,
    }


# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------

def powerup_figures(table, level, volts):
    """First word after power-up, its code error, the decisions, and the common-mode feedback at release."""
    time = column(table, "time")
    done, read = words(table, level)
    released = crossings(time, column(table, "rstint"), level, "fall")
    released = released[released < done[0]]
    if len(released) == 0:
        raise MeasureError("RSTINT never falls before the first DONE")
    release = released[-1]
    figures = {
        "word": read[0],
        "error_lsb": float(transfer.word_to_code(read[0]) - transfer.volts_to_code(volts)),
    }
    for node in ("cmfb1", "cmfb2"):
        value = column(table, node)
        final = at(time, value, done[0])
        figures[node + "_offset_mv"] = float(at(time, value, release) - final) * 1e3
    strobes, x2, bits = decisions(table, level)
    first = strobes < done[0]
    figures["decision_errors"], _ = decision_errors(x2[first], bits[first])
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def show(name, value):
    if isinstance(value, float) and not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_transfer(arguments, table, level):
    inputs = [float(value) for value in arguments.inputs.split(",")]
    transfer_figures(inputs, table, level)


def transfer_figures(inputs, table, level):
    """Static figures, common modes, start states and decisions of the transfer conversions."""
    done, read = words(table, level)
    figures = static_figures(inputs, read)
    for volts, word in zip(inputs, read):
        print(f"* input {volts:+.3f} V  word {word}  code {transfer.word_to_code(word)}")
    for name in ("inl_lsb", "gain_error_pct", "offset_mv"):
        show(name, figures[name])
    for error in figures["error_lsb"]:
        show("error_lsb", float(error))

    # common modes at the last cycle of every conversion
    time = column(table, "time")
    for node in ("cm1", "cm2"):
        for value in at(time, column(table, node), done - WORD_DELAY):
            show("sum_cm_v", float(value))
    for node in ("out1", "out2"):
        for value in at(time, column(table, node), done - WORD_DELAY):
            show("out_cm_v", float(value))

    # x1' at the end of the first P1 of each conversion, as the residue read takes it
    for conversion in range(-len(inputs), 0):
        x1_start, _ = residue_read(table, level, transfer.CYCLES, conversion)["start"]
        show("x1_start_mv", x1_start * 1e3)
    show_decisions(table, level)

    # the offset samples' short read against the whole read of the 0 V conversion
    zero = inputs.index(0.0) - len(inputs)
    short = residue_read(table, level, OFFSET_CYCLES, zero)["conversion"] * 1e3
    whole = residue_read(table, level, transfer.CYCLES, zero)["conversion"] * 1e3
    print(f"* 0 V conversion read from {OFFSET_CYCLES} cycles {short:+.4f} mV, from all"
          f" {transfer.CYCLES} {whole:+.4f} mV, from its word {figures['offset_mv']:+.4f} mV")
    show("offset_read_mv", short)
    show("offset_agreement_mv", short - whole)
    show("offset_word_difference_mv", short - figures["offset_mv"])
    return done, read


def run_offset(arguments, table, level):
    read = residue_read(table, level, arguments.cycles)
    x1_start, x2_start = read["start"]
    print(f"* {arguments.cycles} cycles, {int(numpy.sum(read['bits']))} ones, final x2' {read['x2'] * 1e3:+.3f} mV,"
          f" start x1' {x1_start * 1e3:+.3f} mV and x2' {x2_start * 1e3:+.3f} mV")
    print(f"* integrator 1 input {read['input'] * 1e3:+.4f} mV, integrator 2 step {read['step_error'] * 1e3:+.4f} mV,"
          f" x2 read alone {read['residue'] * 1e3:+.4f} mV")
    show("offset_mv", read["conversion"] * 1e3)


def run_convert(arguments, table, level):
    done, read = words(table, level)
    if len(read) != 1:
        raise MeasureError(f"{len(read)} words, not one")
    word = read[0]
    print(f"input {arguments.input:+.4f} V  word {word}  code {transfer.word_to_code(word)}"
          f"  reads {transfer.word_to_volts(word):+.5f} V")
    show("error_lsb", float(abs(transfer.word_to_code(word) - transfer.volts_to_code(arguments.input))))


def run_conversion(arguments, table, level):
    done, read = words(table, level)
    if len(read) != 1:
        raise MeasureError(f"{len(read)} words, not one")
    from_bits = bitstream_word(table, level, done[0])
    print(f"* D {read[0]}  from BIT {from_bits}")
    show("word_error", float(abs(read[0] - from_bits)))
    show_decisions(table, level)
    show("error_lsb", float(abs(transfer.word_to_code(read[0]) - transfer.volts_to_code(arguments.input))))
    period = clock_period(table, level)
    start = done[0] - (transfer.CYCLES + transfer.RESET_CYCLES) * period
    show("power_uw", supply_power(table, arguments.vdd, transfer.VREF, start, done[0]) * 1e6)


def run_powerup(arguments, table, level):
    figures = powerup_figures(table, level, arguments.input)
    print(f"* first word {figures['word']}  code {transfer.word_to_code(figures['word'])}")
    for name in ("error_lsb", "decision_errors", "cmfb1_offset_mv", "cmfb2_offset_mv"):
        show(name, float(figures[name]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure")
    parser.add_argument("bench", choices=("transfer", "offset", "convert", "conversion", "powerup"))
    parser.add_argument("--inputs", default="-0.6,0,0.6")
    parser.add_argument("--input", type=float, default=0.3)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--cycles", type=int, default=transfer.CYCLES)
    parser.add_argument("--file", default=None)
    arguments = parser.parse_args(argv)

    if arguments.vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("measure: no supply given (SIGNOFF_VDD or --vdd)", file=sys.stderr)
            return 2
        arguments.vdd = float(os.environ["SIGNOFF_VDD"])
    path = arguments.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / WAVES
    try:
        table = read_table(path)
        {"transfer": run_transfer, "offset": run_offset, "convert": run_convert,
         "conversion": run_conversion,
         "powerup": run_powerup}[arguments.bench](
            arguments, table, arguments.vdd / 2)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
