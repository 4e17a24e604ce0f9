# ---------------------------------------------------------------------------
# test_loop.py    behavioural model of the modulator
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from model import loop, transfer


# ---------------------------------------------------------------------------
# Ideal loop
# ---------------------------------------------------------------------------

def test_ideal_words_of_the_plan():
    assert loop.dc_words([-0.6, 0.0, 0.6]) == [5698, 16576, 27456]


def test_ideal_transfer_within_the_residue():
    volts = numpy.linspace(-0.6, 0.6, 601)
    words, _, _ = loop.convert(volts)
    error = transfer.word_to_volts(words) - volts
    assert numpy.max(numpy.abs(error)) <= 153e-6


def test_ideal_transfer_is_odd():
    volts = numpy.array([0.1, 0.3, 0.55])
    plus, _, _ = loop.convert(volts)
    minus, _, _ = loop.convert(-volts)
    read_plus = transfer.word_to_volts(plus)
    read_minus = transfer.word_to_volts(minus)
    assert numpy.all(read_plus > 0.09)
    assert numpy.all(numpy.abs(read_plus + read_minus) < 400e-6)


def test_ideal_sine_is_quantization_limited():
    record, x1_max, x2_max = loop.sine_record()
    assert 80 < loop.sndr_db(record) < 84
    assert x1_max < 0.75
    assert x2_max < 0.6


# ---------------------------------------------------------------------------
# Error terms
# ---------------------------------------------------------------------------

def test_offset_moves_the_reading_by_itself():
    ideal = transfer.word_to_volts(numpy.array(loop.dc_words([0.2])))
    shifted = transfer.word_to_volts(numpy.array(loop.dc_words([0.2], loop.Corner(offset1_v=2e-3))))
    assert shifted[0] - ideal[0] == pytest.approx(-2e-3, abs=200e-6)


def test_lower_gain_gives_larger_error():
    volts = [0.6]
    low = loop.dc_words(volts, loop.Corner(gain1_db=40, gain2_db=40))[0]
    high = loop.dc_words(volts, loop.Corner(gain1_db=80, gain2_db=80))[0]
    ideal = loop.dc_words(volts)[0]
    assert abs(low - ideal) > abs(high - ideal)


def test_integrator_terms():
    pole, gain = loop.integrator(0.25, math.inf, 0.0)
    assert (pole, gain) == (1.0, 1.0)
    pole, gain = loop.integrator(0.25, 60.0, 0.0)
    assert pole == pytest.approx(1 - 0.25e-3)
    assert gain == pytest.approx(1 - 1.25e-3)
    _, settled = loop.integrator(0.25, math.inf, 1.5)
    assert 1 - settled == pytest.approx(math.exp(-loop.INTEGRATE_TIME / (1.5e-6 / loop.SETTLING_CONSTANTS)))


def test_noise_lowers_sndr_and_is_repeatable():
    noisy = loop.Corner(kt_c=True, thermal1_v_rthz=2e-6)
    first, _, _ = loop.sine_record(noisy, seed=3)
    again, _, _ = loop.sine_record(noisy, seed=3)
    assert numpy.array_equal(first, again)
    ideal, _, _ = loop.sine_record()
    assert loop.sndr_db(first) < loop.sndr_db(ideal) - 3


def test_kt_c_noise_of_one_picofarad():
    corner = loop.Corner(kt_c=True, temp_c=27)
    expected = math.sqrt(4 * loop.BOLTZMANN * 300.15 / 1e-12)
    assert loop.sample_noise(corner) == pytest.approx(expected)


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

def test_sndr_of_a_known_record():
    time = numpy.arange(4096)
    signal = numpy.sin(2 * math.pi * 409 * time / 4096)
    noise = numpy.random.default_rng(5).standard_normal(4096) * 1e-3
    expected = 10 * math.log10(0.5 / 1e-6)
    assert loop.sndr_db(signal + noise) == pytest.approx(expected, abs=0.5)
    assert loop.sndr_db(2 * signal + 2 * noise) == pytest.approx(expected, abs=0.5)


def test_sndr_refuses_a_bad_record():
    with pytest.raises(ValueError):
        loop.sndr_db(numpy.sin(2 * math.pi * 409 * numpy.arange(4096) / 4096), signal_bin=5000)
    with pytest.raises(ValueError):
        loop.sndr_db(numpy.zeros(16), signal_bin=3)


def test_convert_refuses_a_garbled_input():
    with pytest.raises(ValueError):
        loop.convert(numpy.zeros((3, 10)))
    with pytest.raises(ValueError):
        loop.convert(numpy.zeros((2, 2, 2)))


# ---------------------------------------------------------------------------
# Switch charge
# ---------------------------------------------------------------------------

SWEEP = numpy.linspace(-0.55, 0.55, 45)


def mean_shift(corner):
    ideal, _, _ = loop.convert(SWEEP)
    moved, _, _ = loop.convert(SWEEP, corner)
    return float(numpy.mean(transfer.word_to_volts(moved) - transfer.word_to_volts(ideal)))


def test_switch_step_reads_as_an_input_offset():
    # x1' gains the step in every cycle, as an input of step / (Cs1/Ch1) would give
    shift = mean_shift(loop.Corner(switch_step1_v=-100e-6))
    assert shift == pytest.approx(-100e-6 / (loop.CS1 / loop.CH1), abs=40e-6)


def test_switch_step_of_zero_changes_nothing():
    volts = [-0.6, 0.0, 0.6]
    assert loop.dc_words(volts, loop.Corner(switch_step1_v=0.0)) == loop.dc_words(volts)


def test_switch_step_refuses_a_value_that_is_not_finite():
    with pytest.raises(ValueError):
        loop.convert([0.1], loop.Corner(switch_step1_v=math.nan))
    with pytest.raises(ValueError):
        loop.convert([0.1], loop.Corner(switch_step1_v=math.inf))


def test_transfer_bench_needs_the_switch_step():
    from bench import transfer as transfer_bench
    assert transfer_bench.one({"switch_step_uv": [-64.5]}, "switch_step_uv") == -64.5
    with pytest.raises(transfer_bench.BenchError):
        transfer_bench.one({"reset_residue_uv": [12.5]}, "switch_step_uv")
    with pytest.raises(transfer_bench.BenchError):
        transfer_bench.one({"switch_step_uv": [math.nan]}, "switch_step_uv")
