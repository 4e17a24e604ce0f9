# ---------------------------------------------------------------------------
# test_measure.py    known-answer tests of the bench measurements
# ---------------------------------------------------------------------------

import numpy
import pytest

from bench import measure
from model import transfer

PERIOD = 1 / transfer.CLOCK_HZ
VDD = 1.8
LOGIC_DELAY = 3e-9


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def square(time, period, edge=5e-9):
    """CLK high in the first half of each period, with linear edges."""
    phase = numpy.mod(time, period)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def conversion_waves(bits, word=None, ivdd=-5e-6, ivref=-0.3e-6, lead=4, x2=None):
    """One conversion: RSTINT high until two cycles from cycle lead end, then 256 cycles of BIT.

    STROBE rises 15 ns and BIT changes 20 ns after each rising edge, as in the
    comparator, so each decision is held until the next rising edge takes it.
    RSTINT, DONE and the word change 3 ns after their edge, as the decimator's
    flip-flops give them. x2' holds, through each integrating cycle, the
    value that its decision is taken on (5 mV of the decision's sign unless
    given).
    """
    cycles = lead + transfer.RESET_CYCLES + transfer.CYCLES + 2
    time = numpy.unique(numpy.concatenate([
        numpy.linspace(0, cycles * PERIOD, cycles * 60),
        numpy.arange(cycles) * PERIOD + 1e-9,
        numpy.arange(cycles) * PERIOD + LOGIC_DELAY - 0.1e-9,
        numpy.arange(cycles) * PERIOD + LOGIC_DELAY + 0.1e-9,
        numpy.arange(cycles) * PERIOD + 10e-9,
        numpy.arange(cycles) * PERIOD + 20e-9,
        numpy.arange(cycles) * PERIOD + 21e-9,
    ]))
    cycle = numpy.floor(time / PERIOD).astype(int)
    registered = numpy.floor((time - LOGIC_DELAY) / PERIOD).astype(int)
    late = numpy.mod(time, PERIOD) >= 20e-9
    first = lead + transfer.RESET_CYCLES
    index = numpy.where(late, cycle - first, cycle - first - 1)
    valid = (index >= 0) & (index < transfer.CYCLES)
    bit = numpy.where(valid, VDD * numpy.array(bits)[numpy.clip(index, 0, transfer.CYCLES - 1)], 0.0)
    end = first + transfer.CYCLES
    rstint = numpy.where((registered < first) | (registered >= end), VDD, 0.0)
    if x2 is None:
        x2 = 5e-3 * (2 * numpy.array(bits) - 1)
    own = cycle - first
    inside = (own >= 0) & (own < transfer.CYCLES)
    held = numpy.where(inside, numpy.asarray(x2, dtype=float)[numpy.clip(own, 0, transfer.CYCLES - 1)], 0.0)
    strobe = square(time - 15e-9, PERIOD)
    done = numpy.where(registered >= end, VDD, 0.0)
    value = transfer.decimate(bits) if word is None else word
    return {
        "time": time,
        "clk": square(time, PERIOD),
        "bit": bit,
        "rstint": rstint,
        "done": done,
        "word": numpy.where(registered >= end, float(value), 0.0),
        "ivdd": numpy.full_like(time, ivdd),
        "ivref": numpy.full_like(time, ivref),
        "strobe": strobe,
        "x2": held,
    }


def write_table(path, table):
    names = list(table)
    rows = numpy.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def word_for(volts):
    return round((volts / transfer.VREF * transfer.S_SPAN + transfer.S_MAX) / 2)


# ---------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------

def test_one_hot_and_full_words():
    assert transfer.decimate([1] + [0] * 255) == 257
    assert transfer.decimate([0] * 255 + [1]) == 2
    assert transfer.decimate([1] * 256) == 33152
    assert transfer.decimate([0] * 256) == 0


def test_decimate_refuses_bad_streams():
    with pytest.raises(ValueError):
        transfer.decimate([1] * 255)
    with pytest.raises(ValueError):
        transfer.decimate([2] + [0] * 255)


def test_word_to_volts_and_codes():
    assert transfer.word_to_volts(16576) == pytest.approx(0.0)
    assert transfer.word_to_volts(33152) == pytest.approx(0.9 * 33152 / 32640)
    assert transfer.volts_to_code(0.0) == 2048
    assert transfer.volts_to_code(0.6) == 2048 + round(0.6 / transfer.LSB)
    assert transfer.volts_to_code(-0.6) == 2048 - round(0.6 / transfer.LSB)
    assert transfer.volts_to_code(5.0) == 4095
    assert transfer.volts_to_code(-5.0) == 0


# ---------------------------------------------------------------------------
# Static figures
# ---------------------------------------------------------------------------

def test_ideal_transfer_has_no_error():
    inputs = [-0.6, 0.0, 0.6]
    figures = measure.static_figures(inputs, [word_for(u) for u in inputs])
    assert abs(figures["offset_mv"]) < 0.06
    assert figures["gain_error_pct"] < 0.01
    assert figures["inl_lsb"] < 0.3
    assert figures["error_lsb"] == [0, 0, 0]


def test_gain_offset_and_sign():
    inputs = [-0.6, 0.0, 0.6]
    figures = measure.static_figures(inputs, [word_for(1.01 * u - 0.002) for u in inputs])
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.06)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["inl_lsb"] < 0.3
    assert figures["error_lsb"][1] == pytest.approx(0.002 / transfer.LSB, abs=1)
    assert figures["error_lsb"][2] == pytest.approx((0.006 - 0.002) / transfer.LSB, abs=1)


def test_midpoint_bow():
    inputs = [-0.6, 0.0, 0.6]
    bowed = [word_for(-0.6), word_for(3 * transfer.LSB), word_for(0.6)]
    figures = measure.static_figures(inputs, bowed)
    assert figures["inl_lsb"] == pytest.approx(3.0, abs=0.2)
    assert figures["offset_mv"] == pytest.approx(3 * transfer.LSB * 1e3, abs=0.06)


def test_worst_midpoint_in_both_orders():
    inputs = [-0.6, -0.3, 0.0, 0.3, 0.6]
    bows = {-0.3: 1.0, 0.3: -2.5}
    read = [word_for(u + bows.get(u, 0.0) * transfer.LSB) for u in inputs]
    forward = measure.static_figures(inputs, read)
    backward = measure.static_figures(inputs[::-1], read[::-1])
    assert forward["inl_lsb"] == pytest.approx(2.5, abs=0.2)
    assert backward["inl_lsb"] == pytest.approx(forward["inl_lsb"])
    bows = {-0.3: -2.5, 0.3: 1.0}
    read = [word_for(u + bows.get(u, 0.0) * transfer.LSB) for u in inputs]
    assert measure.static_figures(inputs, read)["inl_lsb"] == pytest.approx(2.5, abs=0.2)


def test_static_figures_refuse_missing_points():
    with pytest.raises(measure.MeasureError):
        measure.static_figures([-0.6, 0.0, 0.6], [1, 2])
    with pytest.raises(measure.MeasureError):
        measure.static_figures([-0.6, 0.3, 0.6], [1, 2, 3])


# ---------------------------------------------------------------------------
# Conversion waveforms
# ---------------------------------------------------------------------------

def test_bitstream_word_samples_rising_edges():
    generator = numpy.random.default_rng(7)
    bits = list(generator.integers(0, 2, transfer.CYCLES))
    table = conversion_waves(bits)
    done, read = measure.words(table, VDD / 2)
    assert read == [transfer.decimate(bits)]
    assert measure.bitstream_word(table, VDD / 2, done[0]) == transfer.decimate(bits)
    late = bits[1:] + [0]
    assert transfer.decimate(late) != transfer.decimate(bits)


def test_bitstream_word_reads_the_next_rising_edge():
    # BIT high only from mid-P2 of the first integrating cycle to just after
    # the next rising edge: the edge that takes decision 0 sees it, and a
    # falling-edge sample would not.
    table = conversion_waves([0] * transfer.CYCLES)
    first = (4 + transfer.RESET_CYCLES) * PERIOD
    time = table["time"]
    late = (time > first + 0.75 * PERIOD) & (time < first + PERIOD + 20e-9)
    table["bit"] = numpy.where(late, VDD, table["bit"])
    done, _ = measure.words(table, VDD / 2)
    assert measure.bitstream_word(table, VDD / 2, done[0]) == 257


def test_one_hot_streams_through_waveforms():
    for bits, expected in (([1] + [0] * 255, 257), ([0] * 255 + [1], 2)):
        table = conversion_waves(bits)
        done, _ = measure.words(table, VDD / 2)
        assert measure.bitstream_word(table, VDD / 2, done[0]) == expected


def test_word_error_is_seen(tmp_path, capsys):
    bits = [1, 0] * 128
    write_table(tmp_path / "waves.txt", conversion_waves(bits, word=transfer.decimate(bits) + 3))
    assert measure.main(["conversion", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 0
    out = capsys.readouterr().out
    assert "word_error = 3" in out


def test_decisions_follow_x2():
    generator = numpy.random.default_rng(11)
    bits = list(generator.integers(0, 2, transfer.CYCLES))
    strobes, x2, read = measure.decisions(conversion_waves(bits), VDD / 2)
    assert len(strobes) == transfer.CYCLES
    assert list(read.astype(int)) == bits
    assert measure.decision_errors(x2, read) == (0, 0)


def test_wrong_decisions_are_counted():
    bits = [1, 0] * 128
    x2 = 5e-3 * (2 * numpy.array(bits) - 1)
    x2[[3, 100, 255]] *= -1
    x2[[7, 8]] = [0.2e-3, -0.3e-3]
    _, values, read = measure.decisions(conversion_waves(bits, x2=x2), VDD / 2)
    assert measure.decision_errors(values, read) == (3, 2)


def test_swapped_sign_is_caught():
    bits = [1, 1, 0] * 85 + [1]
    x2 = -5e-3 * (2 * numpy.array(bits) - 1)
    _, values, read = measure.decisions(conversion_waves(bits, x2=x2), VDD / 2)
    assert measure.decision_errors(values, read) == (transfer.CYCLES, 0)


def test_decision_errors_refuse_unequal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.decision_errors([1e-3, -1e-3], [True])


def test_decision_errors_printed(tmp_path, capsys):
    bits = [0, 1] * 128
    x2 = 5e-3 * (2 * numpy.array(bits) - 1)
    x2[10] *= -1
    write_table(tmp_path / "waves.txt", conversion_waves(bits, x2=x2))
    assert measure.main(["conversion", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 0
    out = capsys.readouterr().out
    assert out.count("decision_errors = ") == 1
    assert "decision_errors = 1" in out


def powerup_waves(factor1=0.85, factor2=0.9):
    """A conversion after a 20-cycle hold-off, with both feedback nodes settling geometrically."""
    table = conversion_waves([1, 0] * 128, lead=18)
    cycles = table["time"] / PERIOD
    table["cmfb1"] = 0.6 + 0.2 * factor1 ** cycles
    table["cmfb2"] = 0.5 - 0.3 * factor2 ** cycles
    return table


def test_powerup_figures():
    table = powerup_waves()
    word = transfer.decimate([1, 0] * 128)
    volts = transfer.word_to_volts(word) + 5 * transfer.LSB
    figures = measure.powerup_figures(table, VDD / 2, volts)
    assert figures["word"] == word
    assert figures["error_lsb"] == -5
    assert figures["decision_errors"] == 0
    release, end = 20, 20 + transfer.CYCLES
    assert figures["cmfb1_offset_mv"] == pytest.approx(200 * (0.85 ** release - 0.85 ** end), rel=0.02)
    assert figures["cmfb2_offset_mv"] == pytest.approx(-300 * (0.9 ** release - 0.9 ** end), rel=0.02)


def test_powerup_without_feedback_node_fails(tmp_path):
    table = powerup_waves()
    del table["cmfb2"]
    write_table(tmp_path / "waves.txt", table)
    assert measure.main(["powerup", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1


def test_supply_power():
    table = conversion_waves([0] * 256, ivdd=-5e-6, ivref=-0.3e-6)
    power = measure.supply_power(table, 1.8, 0.9, 1e-4, 5e-4)
    assert power == pytest.approx(5e-6 * 1.8 + 0.3e-6 * 0.9, rel=1e-6)


def test_conversion_command(tmp_path, capsys):
    bits = [1, 0] * 128
    write_table(tmp_path / "waves.txt", conversion_waves(bits, ivdd=-6e-6, ivref=-1e-6))
    assert measure.main(["conversion", "--vdd", "1.8", "--input", "0.0",
                         "--file", str(tmp_path / "waves.txt")]) == 0
    out = capsys.readouterr().out
    assert "word_error = 0" in out
    assert f"power_uw = {6 * 1.8 + 0.9:.6g}" in out


def test_convert_prints_word_code_and_volts(tmp_path, capsys):
    bits = [1, 0] * 128
    write_table(tmp_path / "waves.txt", conversion_waves(bits))
    assert measure.main(["convert", "--vdd", "1.8", "--input", "0.0035",
                         "--file", str(tmp_path / "waves.txt")]) == 0
    out = capsys.readouterr().out
    assert "word 16640  code 2059  reads +0.00353 V" in out
    assert "error_lsb = 0" in out


def test_convert_sees_a_swapped_input(tmp_path, capsys):
    bits = [1, 0] * 128
    write_table(tmp_path / "waves.txt", conversion_waves(bits))
    assert measure.main(["convert", "--vdd", "1.8", "--input", "-0.0035",
                         "--file", str(tmp_path / "waves.txt")]) == 0
    assert "error_lsb = 22" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert measure.main(["transfer", "--vdd", "1.8", "--file", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    bits = [1, 0] * 128
    write_table(tmp_path / "waves.txt", conversion_waves(bits))
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    assert measure.main(["conversion", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1
    lines[100] = "1.0 2.0"
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    assert measure.main(["conversion", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1


def test_repeated_time_is_merged_and_backward_time_fails(tmp_path):
    bits = [1, 0] * 128
    write_table(tmp_path / "waves.txt", conversion_waves(bits))
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    repeated = lines[:101] + [lines[100]] + lines[101:]
    (tmp_path / "waves.txt").write_text("\n".join(repeated))
    table = measure.read_table(tmp_path / "waves.txt")
    assert len(table["time"]) == len(lines) - 1
    assert measure.main(["conversion", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 0
    backward = lines[:100] + [lines[101], lines[100]] + lines[102:]
    (tmp_path / "waves.txt").write_text("\n".join(backward))
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "waves.txt")


def test_missing_column_fails(tmp_path):
    for name in ("bit", "x2", "strobe"):
        table = conversion_waves([1, 0] * 128)
        del table[name]
        write_table(tmp_path / "waves.txt", table)
        assert measure.main(["conversion", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["offset", "--file", str(tmp_path / "waves.txt")]) == 2


def test_wrong_word_count_fails(tmp_path):
    table = conversion_waves([1, 0] * 128)
    write_table(tmp_path / "waves.txt", table)
    assert measure.main(["transfer", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1


# ---------------------------------------------------------------------------
# Offset from the residue
# ---------------------------------------------------------------------------

def steps(grid, times, values, start=0.0):
    """A signal that takes values[i] from times[i] on."""
    times = numpy.asarray(times, dtype=float)
    index = numpy.searchsorted(times, grid, side="right") - 1
    return numpy.where(index >= 0, numpy.asarray(values, dtype=float)[numpy.clip(index, 0, None)], start)


def scaled_loop(volts, cycles, start=(0.0, 0.0), step=0.0):
    """Decisions and states after each cycle of the circuit's scaled loop, x2' erring by step a cycle."""
    x1, x2 = start
    bits, states = [], []
    for _ in range(cycles):
        v = 1 if x2 > 0 else -1
        x1, x2 = x1 + 0.25 * (volts - v * transfer.VREF), x2 + 0.4 * x1 - 0.2 * v * transfer.VREF + step
        bits.append((1 + v) // 2)
        states.append((x1, x2))
    return bits, states


# x1' and x2' where the reset leaves them, the kick of its release, the
# second integrator's step error, and the move of x1' early in each P1
START = (1.5e-3, 0.05e-3)
KICK = (37e-3, 3.2e-3)
STEP = -7e-3
P1_MOVE = -6.7e-3


def residue_waves(inputs, cycles=transfer.CYCLES, lead=4, release=3e-9, split=False, start=START, step=STEP):
    """Conversions at the given inputs, each two reset cycles and `cycles` integrating ones.

    RSTINT falls and rises `release` after a rising CLK edge, STROBE rises
    15 ns and BIT changes 20 ns after it. The states kick when RSTINT falls,
    settle to their start values 200 ns later, take their next values in
    mid-P2, and return to zero once RSTINT has risen. x1' is P1_MOVE off
    from 10 to 300 ns after each rising CLK edge.
    """
    gap = transfer.RESET_CYCLES + cycles + 2
    total = lead + gap * len(inputs) + 2
    edges = numpy.arange(total) * PERIOD
    offsets = [0.0, 0.5e-9, 1.0e-9, 15e-9, 20e-9, PERIOD / 2, PERIOD / 2 + 0.5e-9,
               PERIOD / 2 + 1e-9, PERIOD / 2 + 15e-9, PERIOD / 2 + 100e-9]
    offsets += [release, 5e-9 + release, 200e-9 + release, 10e-9, 300e-9, PERIOD / 4, 3 * PERIOD / 4]
    grid = numpy.unique(numpy.concatenate([edges + offset + shift for offset in offsets
                                           for shift in (-0.25e-9, 0.25e-9)]))
    grid = grid[grid >= 0]

    rstint_times, rstint_values = [0.0], [VDD]
    bit_times, bit_values = [0.0], [0.0]
    state_times, x1_values, x2_values = [0.0], [0.0], [0.0]
    for number, volts in enumerate(inputs):
        first = lead + transfer.RESET_CYCLES + number * gap
        bits, states = scaled_loop(volts, cycles, start, step)
        begin = first * PERIOD + release
        rstint_times += [begin, (first + cycles) * PERIOD + release]
        rstint_values += [0.0, VDD]
        bit_times += list((first + numpy.arange(cycles)) * PERIOD + 20e-9)
        bit_values += [VDD * bit for bit in bits]
        state_times += [begin, begin + 200e-9]
        x1_values += [KICK[0], start[0]]
        x2_values += [KICK[1], start[1]]
        state_times += list((first + numpy.arange(cycles)) * PERIOD + PERIOD / 2 + 100e-9)
        x1_values += [state[0] for state in states]
        x2_values += [state[1] for state in states]
        state_times.append((first + cycles) * PERIOD + release + 5e-9)
        x1_values.append(0.0)
        x2_values.append(0.0)

    table = {
        "time": grid,
        "clk": square(grid, PERIOD, edge=1e-9),
        "bit": steps(grid, bit_times, bit_values),
        "rstint": steps(grid, rstint_times, rstint_values),
        "strobe": square(grid - 15e-9, PERIOD, edge=1e-9),
    }
    phase = numpy.mod(grid, PERIOD)
    moving = (phase > 10e-9) & (phase < 300e-9)
    for name, values in (("x1", x1_values), ("x2", x2_values)):
        state = steps(grid, state_times, values)
        if name == "x1":
            state = state + numpy.where(moving, P1_MOVE, 0.0)
        if split:
            table[name + "p"] = 0.9 + state / 2
            table[name + "n"] = 0.9 - state / 2
        else:
            table[name] = state
    return table


def whole_reading(volts, start=START, step=STEP):
    """What a whole conversion from the start states reads, less its quantization error."""
    return transfer.conversion_reading(volts, step / 0.4, (start[0] / 0.5, start[1] / 0.4))


def residue(table, cycles=64, conversion=0):
    return measure.residue_read(table, VDD / 2, cycles, conversion)


def test_residue_reads_the_input_of_64_cycles():
    for volts in (2.345e-3, -3.1e-3, 0.25):
        table = residue_waves([volts], cycles=70)
        read = residue(table)
        assert read["input"] == pytest.approx(volts, abs=1e-6)
        assert read["step_error"] == pytest.approx(STEP, abs=1e-9)
        assert read["conversion"] == pytest.approx(whole_reading(volts), abs=1e-6)
        expected_bits, states = scaled_loop(volts, 64, START, STEP)
        assert list(read["bits"]) == expected_bits
        assert read["x2"] == pytest.approx(states[-1][1], abs=1e-9)
        assert read["start"] == pytest.approx(START, abs=1e-9)


def test_residue_start_states_and_step_move_the_whole_reading():
    assert whole_reading(0.0, step=0.0) == pytest.approx(4 * 3e-3 / 255 + 8 * 0.125e-3 / (256 * 255))
    assert whole_reading(0.0, (0.0, 0.0), 4e-3) == pytest.approx(8 * 10e-3 / 255)
    for start, step in (((3e-3, 0.0), 0.0), ((-3e-3, 0.0), 0.0), ((0.0, 0.0), 4e-3), ((0.0, 0.0), -4e-3)):
        read = residue(residue_waves([1e-3], cycles=66, start=start, step=step))
        assert read["input"] == pytest.approx(1e-3, abs=1e-6)
        assert read["step_error"] == pytest.approx(step, abs=1e-9)
        assert read["conversion"] == pytest.approx(whole_reading(1e-3, start, step), abs=1e-6)
        assert abs(read["residue"] - read["conversion"]) > 1e-5


def test_residue_of_a_whole_conversion_is_read_before_the_reset():
    for volts in (-0.41, 1.7e-3):
        table = residue_waves([volts])
        read = residue(table, transfer.CYCLES)
        assert read["input"] == pytest.approx(volts, abs=1e-6)
        word = transfer.word_to_volts(transfer.decimate(read["bits"]))
        assert read["conversion"] == pytest.approx(word + read["x2"] / 0.4 / 8160, abs=1e-9)
        assert read["residue"] == pytest.approx(read["conversion"], abs=1e-9)
        assert abs(word - read["conversion"]) > 1e-6
        assert residue(table)["conversion"] == pytest.approx(read["conversion"], abs=1e-6)


def test_residue_release_before_or_after_the_edge():
    for release in (-2e-9, 3e-9, 9e-9):
        table = residue_waves([-1.2e-3], cycles=66, release=release)
        assert residue(table)["conversion"] == pytest.approx(whole_reading(-1.2e-3), abs=1e-6)


def test_residue_from_both_sides_of_the_states():
    table = residue_waves([4e-3], cycles=66, split=True)
    assert residue(table)["conversion"] == pytest.approx(whole_reading(4e-3), abs=1e-6)
    for name in ("x1", "x2"):
        table = residue_waves([4e-3], cycles=66, split=True)
        table[name + "p"], table[name + "n"] = table[name + "n"], table[name + "p"]
        assert abs(residue(table)["conversion"] - whole_reading(4e-3)) > 10e-6


def test_residue_sees_a_factor_of_two_and_a_swapped_bit():
    for name in ("x1", "x2"):
        table = residue_waves([4e-3], cycles=66)
        table[name] = 2 * table[name]
        assert abs(residue(table)["conversion"] - whole_reading(4e-3)) > 10e-6
    table = residue_waves([4e-3], cycles=66)
    table["bit"] = VDD - table["bit"]
    assert abs(residue(table)["conversion"] - whole_reading(4e-3)) > 1e-3


def test_residue_picks_the_conversion_asked_for():
    for inputs in ([-2e-3, 5e-3], [5e-3, -2e-3]):
        table = residue_waves(inputs, cycles=66)
        assert residue(table, 64, 0)["conversion"] == pytest.approx(whole_reading(inputs[0]), abs=1e-6)
        assert residue(table, 64, 1)["conversion"] == pytest.approx(whole_reading(inputs[1]), abs=1e-6)
        assert residue(table, 64, -1)["conversion"] == pytest.approx(whole_reading(inputs[1]), abs=1e-6)
        with pytest.raises(measure.MeasureError):
            residue(table, 64, 2)


def test_residue_refuses_too_few_cycles():
    table = residue_waves([1e-3], cycles=40)
    with pytest.raises(measure.MeasureError):
        residue(table)
    table = residue_waves([1e-3], cycles=70)
    cut = table["time"] < (6 + 64) * PERIOD + 5e-9
    short = {name: value[cut] for name, value in table.items()}
    assert residue(short, 63)
    with pytest.raises(measure.MeasureError):
        residue(short)


def test_residue_refuses_a_missing_column():
    for name in ("clk", "bit", "rstint", "strobe", "x1", "x2"):
        table = residue_waves([1e-3], cycles=66)
        del table[name]
        with pytest.raises(measure.MeasureError):
            residue(table)
    for name in ("x1n", "x2p"):
        table = residue_waves([1e-3], cycles=66, split=True)
        del table[name]
        with pytest.raises(measure.MeasureError):
            residue(table)


def test_residue_refuses_a_bit_between_levels():
    table = residue_waves([1e-3], cycles=66)
    middle = (table["time"] > 30 * PERIOD) & (table["time"] < 31 * PERIOD)
    table["bit"][middle] = VDD / 2 + 0.1
    with pytest.raises(measure.MeasureError):
        residue(table)


def test_offset_command(tmp_path, capsys):
    write_table(tmp_path / "waves.txt", residue_waves([-2.5e-3], cycles=66))
    assert measure.main(["offset", "--cycles", "64", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 0
    out = capsys.readouterr().out
    assert out.count("offset_mv = ") == 1
    assert f"offset_mv = {whole_reading(-2.5e-3) * 1e3:.6g}" in out


def test_offset_command_fails_on_bad_input(tmp_path):
    table = residue_waves([-2.5e-3], cycles=66)
    del table["strobe"]
    write_table(tmp_path / "waves.txt", table)
    assert measure.main(["offset", "--cycles", "64", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1
    write_table(tmp_path / "waves.txt", residue_waves([-2.5e-3], cycles=40))
    assert measure.main(["offset", "--cycles", "64", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1
    write_table(tmp_path / "waves.txt", residue_waves([-2.5e-3], cycles=66))
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    assert measure.main(["offset", "--cycles", "64", "--vdd", "1.8", "--file", str(tmp_path / "waves.txt")]) == 1
