# ---------------------------------------------------------------------------
# test_reset_figures.py    reset glitch count of the transfer bench
# ---------------------------------------------------------------------------

import numpy
import pytest

from bench import transfer as transfer_bench

VDD = 1.8
LEVEL = VDD / 2
STEP = 1e-9


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def reset_waves(glitch=None, depth=VDD):
    """RSTINT high to 10 us and from 50 to 60 us, RST set 0.5 ns after it and released 4 ns after it.

    glitch, a (start, stop) pair in seconds, pulls RST up by depth there.
    """
    time = numpy.arange(0, 100e-6, STEP)
    rstint = numpy.where((time < 10e-6) | ((time > 50e-6) & (time < 60e-6)), VDD, 0.0)
    rst = numpy.where((time < 10.004e-6) | ((time > 50.0005e-6) & (time < 60.004e-6)), VDD, 0.0)
    if glitch is not None:
        inside = (time > glitch[0]) & (time < glitch[1])
        rst[inside] = numpy.maximum(rst[inside], depth)
    return {"time": time, "rstint": rstint, "rst": rst, "rstb": VDD - rst}


def figures(capsys, table):
    transfer_bench.reset_figures(table, LEVEL)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_clean_conversions(capsys):
    found = figures(capsys, reset_waves())
    assert found["reset_glitches"] == 0
    assert found["rst_running_max_v"] == pytest.approx(0)
    assert found["rstb_running_min_v"] == pytest.approx(VDD)


def test_glitch_counted_once(capsys):
    found = figures(capsys, reset_waves(glitch=(30e-6, 30.01e-6)))
    assert found["reset_glitches"] == 1
    assert found["rst_running_max_v"] == pytest.approx(VDD)


def test_partial_glitch_shows_in_extremes(capsys):
    found = figures(capsys, reset_waves(glitch=(70e-6, 70.01e-6), depth=0.5))
    assert found["reset_glitches"] == 0
    assert found["rst_running_max_v"] == pytest.approx(0.5)
    assert found["rstb_running_min_v"] == pytest.approx(VDD - 0.5)


def test_rst_never_released():
    table = reset_waves()
    table["rst"] = numpy.full_like(table["time"], VDD)
    table["rstb"] = VDD - table["rst"]
    with pytest.raises(transfer_bench.BenchError):
        transfer_bench.reset_figures(table, LEVEL)
