# ---------------------------------------------------------------------------
# test_residue.py    input read from the decisions and the final x2
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from model import loop, transfer


def run_loop(volts, cycles, start=(0.0, 0.0), step=0.0, trace=False):
    """Decisions and final states of the 0.5 loop from the given states, x2 erring by step a cycle."""
    x1, x2 = start
    bits, x1_trace = [], [x1]
    for _ in range(cycles):
        v = 1 if x2 > 0 else -1
        x1, x2 = x1 + 0.5 * (volts - v * transfer.VREF), x2 + 0.5 * (x1 - v * transfer.VREF) + step
        bits.append((1 + v) // 2)
        x1_trace.append(x1)
    if trace:
        return bits, x1_trace, x2
    return bits, x1, x2


def run_scaled_loop(volts, cycles):
    """The same loop with the circuit's scaled states, x1' = 0.5 x1 and x2' = 0.4 x2."""
    x1, x2 = 0.0, 0.0
    bits = []
    for _ in range(cycles):
        v = 1 if x2 > 0 else -1
        x1, x2 = x1 + 0.25 * (volts - v * transfer.VREF), x2 + 0.4 * x1 - 0.2 * v * transfer.VREF
        bits.append((1 + v) // 2)
    return bits, x1, x2


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [64, 256])
@pytest.mark.parametrize("volts", [-0.6, -0.0123, 0.0, 0.00071, 0.3, 0.6])
def test_recovers_the_input(volts, cycles):
    bits, _, x2 = run_loop(volts, cycles)
    assert transfer.residue_to_volts(bits, x2, cycles) == pytest.approx(volts, abs=1e-6)


@pytest.mark.parametrize("cycles", [64, 256])
def test_scaled_states_read_the_same(cycles):
    bits, _, x2_scaled = run_scaled_loop(-4.2e-3, cycles)
    assert bits == run_loop(-4.2e-3, cycles)[0]
    assert transfer.residue_to_volts(bits, x2_scaled / 0.4, cycles) == pytest.approx(-4.2e-3, abs=1e-6)


def test_loop_model_gives_the_same_word():
    for volts in (-0.45, 0.0, 0.2):
        bits, _, _ = run_loop(volts, transfer.CYCLES)
        assert transfer.decimate(bits) == loop.dc_words([volts])[0]


def test_full_length_is_the_word_plus_the_residue():
    for volts in (-0.5, 0.00123, 0.41):
        bits, _, x2 = run_loop(volts, transfer.CYCLES)
        word = transfer.word_to_volts(transfer.decimate(bits)) + x2 / 8160
        assert transfer.residue_to_volts(bits, x2, transfer.CYCLES) == pytest.approx(word, abs=1e-12)
        assert transfer.residue_to_volts(bits, 0.0, transfer.CYCLES) == pytest.approx(
            transfer.word_to_volts(transfer.decimate(bits)), abs=1e-12)


def test_residue_weight_of_64_cycles():
    # u = VREF (2 S - 2144) / 2016 + x2 / 504 for N = 64
    bits, _, x2 = run_loop(0.05, 64)
    word = sum(bit * (65 - k) for k, bit in enumerate(bits))
    assert transfer.residue_to_volts(bits, x2, 64) == pytest.approx(
        transfer.VREF * (2 * word - 2144) / 2016 + x2 / 504, abs=1e-12)
    assert transfer.residue_to_volts(bits, x2 + 1e-3, 64) - transfer.residue_to_volts(bits, x2, 64) == \
        pytest.approx(1e-3 / 504, rel=1e-9)


def test_cycle_off_by_one_is_wrong():
    bits, _, x2 = run_loop(0.01, 65)
    assert abs(transfer.residue_to_volts(bits[:64], x2, 64) - 0.01) > 1e-4
    assert abs(transfer.residue_to_volts(bits[1:], x2, 64) - 0.01) > 1e-4


# ---------------------------------------------------------------------------
# States left by the reset and the second integrator's error
# ---------------------------------------------------------------------------

START = (3.2e-3, 8.1e-3)
STEP = -17e-3


def offsets(volts, cycles, start=START, step=STEP):
    bits, x1, x2 = run_loop(volts, cycles, start, step, trace=True)
    return bits, transfer.loop_offsets(bits, (start[0], x1[cycles - 1]), (start[1], x2))


@pytest.mark.parametrize("cycles", [64, 256])
def test_offsets_of_both_integrators(cycles):
    for volts, step in ((0.7e-3, STEP), (-2.1e-3, -STEP), (0.3, 0.0)):
        _, (u, e2) = offsets(volts, cycles, step=step)
        assert u == pytest.approx(volts, abs=1e-6)
        assert e2 == pytest.approx(step, abs=1e-9)


def test_reading_of_a_conversion():
    bits, (u, e2) = offsets(0.7e-3, 64)
    assert transfer.conversion_reading(u, 0.0) == pytest.approx(0.7e-3, abs=1e-6)
    assert transfer.conversion_reading(0.0, 0.0, (1e-3, 0.0), 64) == pytest.approx(4e-3 / 63)
    assert transfer.conversion_reading(0.0, 0.0, (0.0, 1e-3), 64) == pytest.approx(8e-3 / (64 * 63))
    assert transfer.conversion_reading(0.0, 0.0, (-1e-3, 0.0)) == pytest.approx(-4e-3 / 255)
    assert transfer.conversion_reading(0.0, 1e-3) == pytest.approx(8e-3 / 255)
    assert transfer.conversion_reading(0.0, 1e-3, cycles=64) == pytest.approx(8e-3 / 63)


def test_reading_of_its_own_length_is_the_x2_read():
    for volts in (-0.35, 2.2e-3):
        bits, x1, x2 = run_loop(volts, 64, START, STEP, trace=True)
        u, e2 = transfer.loop_offsets(bits, (START[0], x1[63]), (START[1], x2))
        assert transfer.conversion_reading(u, e2, START, 64) == pytest.approx(
            transfer.residue_to_volts(bits, x2, 64), abs=1e-12)


def test_short_read_predicts_the_whole_conversion():
    for volts in (-2.9e-3, 0.0, 1.3e-3):
        _, (u, e2) = offsets(volts, 64)
        short = transfer.conversion_reading(u, e2, START)
        bits, _, x2 = run_loop(volts, transfer.CYCLES, START, STEP)
        whole = transfer.word_to_volts(transfer.decimate(bits)) + x2 / 8160
        assert short == pytest.approx(whole, abs=1e-9)
        bits, _, x2 = run_loop(volts, 64, START, STEP)
        assert abs(transfer.residue_to_volts(bits, x2, 64) - whole) > 1e-4


def test_start_states_are_removed_from_the_x2_read():
    bits, _, x2 = run_loop(0.7e-3, 64, START)
    assert transfer.residue_to_volts(bits, x2, 64, START) == pytest.approx(0.7e-3, abs=1e-6)
    assert transfer.residue_to_volts(bits, x2, 64) == pytest.approx(
        transfer.conversion_reading(0.7e-3, 0.0, START, 64), abs=1e-9)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_refuses_a_wrong_length():
    bits, _, x2 = run_loop(0.0, 64)
    with pytest.raises(ValueError):
        transfer.residue_to_volts(bits[:-1], x2, 64)
    with pytest.raises(ValueError):
        transfer.residue_to_volts(bits + [1], x2, 64)
    with pytest.raises(ValueError):
        transfer.residue_to_volts([1], 0.0, 1)
    with pytest.raises(ValueError):
        transfer.loop_offsets([1], (0.0, 0.0), (0.0, 0.0))


def test_refuses_a_state_that_is_not_finite():
    bits, _, _ = run_loop(0.0, 64)
    for value in (math.nan, math.inf, -math.inf):
        with pytest.raises(ValueError):
            transfer.residue_to_volts(bits, value, 64)
        with pytest.raises(ValueError):
            transfer.residue_to_volts(bits, 0.0, 64, (value, 0.0))
        with pytest.raises(ValueError):
            transfer.residue_to_volts(bits, 0.0, 64, (0.0, value))
        with pytest.raises(ValueError):
            transfer.loop_offsets(bits, (0.0, value), (0.0, 0.0))
        with pytest.raises(ValueError):
            transfer.loop_offsets(bits, (0.0, 0.0), (value, 0.0))
        with pytest.raises(ValueError):
            transfer.conversion_reading(0.0, value)
        with pytest.raises(ValueError):
            transfer.conversion_reading(0.0, 0.0, (value, 0.0))


def test_refuses_decisions_that_are_not_bits():
    bits, _, x2 = run_loop(0.0, 64)
    with pytest.raises(ValueError):
        transfer.residue_to_volts([2] + bits[1:], x2, 64)
    with pytest.raises(ValueError):
        transfer.residue_to_volts(numpy.array(bits) * 1.8, x2, 64)
    with pytest.raises(ValueError):
        transfer.loop_offsets([2] + bits[1:], (0.0, 0.0), (0.0, x2))
