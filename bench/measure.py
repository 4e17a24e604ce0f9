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
# Power-up
# ---------------------------------------------------------------------------

def convergence_factor(samples):
    """Per-cycle factor of a geometric approach, from successive differences of samples one cycle apart."""
    steps = numpy.diff(numpy.asarray(samples, dtype=float))
    if len(steps) < 3:
        raise MeasureError("too few cycles to fit a convergence factor")
    usable = numpy.abs(steps[:-1]) > 1e-9
    if numpy.count_nonzero(usable) < 2:
        raise MeasureError("the samples do not move")
    return float(numpy.median(steps[1:][usable] / steps[:-1][usable]))


def powerup_figures(table, level, volts):
    """First word after power-up, its code error, the decisions, and the common-mode feedback at release."""
    time = column(table, "time")
    done, read = words(table, level)
    released = crossings(time, column(table, "rstint"), level, "fall")
    released = released[released < done[0]]
    if len(released) == 0:
        raise MeasureError("RSTINT never falls before the first DONE")
    release = released[-1]
    rises = crossings(time, column(table, "clk"), level, "rise")
    holdoff = rises[rises < release - 1e-9]
    figures = {
        "word": read[0],
        "error_lsb": float(transfer.word_to_code(read[0]) - transfer.volts_to_code(volts)),
    }
    for node in ("cmfb1", "cmfb2"):
        value = column(table, node)
        final = at(time, value, done[0])
        figures[node + "_offset_mv"] = float(at(time, value, release) - final) * 1e3
        figures[node + "_factor"] = convergence_factor(at(time, value, holdoff[-12:] - 10e-9))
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


def run_dc_transfer(arguments, table, level):
    inputs = [float(value) for value in arguments.inputs.split(",")]
    done, read = words(table, level)
    figures = static_figures(inputs, read)
    for volts, word in zip(inputs, read):
        print(f"* input {volts:+.3f} V  word {word}  code {transfer.word_to_code(word)}")
    for name in ("inl_lsb", "gain_error_pct", "offset_mv"):
        show(name, figures[name])
    for error in figures["error_lsb"]:
        show("error_lsb", float(error))
    time = column(table, "time")
    for node in ("cm1", "cm2"):
        for value in at(time, column(table, node), done - WORD_DELAY):
            show("sum_cm_v", float(value))
    show_decisions(table, level)


def run_offset(arguments, table, level):
    done, read = words(table, level)
    if len(read) != 1:
        raise MeasureError(f"{len(read)} words, not one")
    show("offset_mv", transfer.word_to_volts(read[0]) * 1e3)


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
    for name in ("error_lsb", "decision_errors", "cmfb1_offset_mv", "cmfb2_offset_mv",
                 "cmfb1_factor", "cmfb2_factor"):
        show(name, float(figures[name]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure")
    parser.add_argument("bench", choices=("dc_transfer", "offset", "convert", "conversion", "powerup"))
    parser.add_argument("--inputs", default="-0.6,0,0.6")
    parser.add_argument("--input", type=float, default=0.3)
    parser.add_argument("--vdd", type=float, default=None)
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
        {"dc_transfer": run_dc_transfer, "offset": run_offset, "convert": run_convert,
         "conversion": run_conversion,
         "powerup": run_powerup}[arguments.bench](
            arguments, table, arguments.vdd / 2)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
