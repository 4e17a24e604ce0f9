# ---------------------------------------------------------------------------
# test_flow_figures.py    known-answer tests of the flow report reader
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "flow" / "flow_figures.py"
SPEC = importlib.util.spec_from_file_location("flow_figures", SOURCE)
flow_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_figures)


# ---------------------------------------------------------------------------
# Report texts
# ---------------------------------------------------------------------------

DRC_TWO = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 31.55 ) - ( 20.25, 31.7 ) on Layer met1
violation type: Metal Spacing
	srcs: _120_ PIN/VPWR
	bbox = ( 44.3, 10.2 ) - ( 44.44, 10.34 ) on Layer met2
"""

DRC_GARBLED = "Segmentation fault (core dumped)\n"


def timing(setup, hold):
    """Tail of an OpenSTA report, as the flow script writes it."""
    return (
        "Startpoint: BIT (input port clocked by CLK)\n"
        "            1.2345   slack (MET)\n\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

def test_clean_route_is_zero():
    assert flow_figures.count_violations("") == 0


def test_violations_are_counted():
    assert flow_figures.count_violations(DRC_TWO) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.count_violations(DRC_GARBLED)


# ---------------------------------------------------------------------------
# Worst slack
# ---------------------------------------------------------------------------

def test_hold_below_setup():
    assert flow_figures.worst_slack(timing("1542.7474", "0.3120")) == pytest.approx(0.3120)


def test_setup_below_hold():
    assert flow_figures.worst_slack(timing("-0.0500", "0.2100")) == pytest.approx(-0.05)


def test_negative_hold_is_kept():
    assert flow_figures.worst_slack(timing("12.5000", "-1.0325")) == pytest.approx(-1.0325)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1542.7474\n",
    "worst slack min 0.3120\n",
    timing("1542.7474", "nan?"),
    timing("INF", "0.3120"),
    timing("1e+30", "0.3120"),
    timing("1.0", "0.3") + "worst slack min 0.4\n",
])
def test_bad_timing_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def write_reports(folder, drc, slow, fast):
    paths = {"drc": folder / "drc.rpt", "slow": folder / "slow.rpt", "fast": folder / "fast.rpt"}
    for name, text in (("drc", drc), ("slow", slow), ("fast", fast)):
        if text is not None:
            paths[name].write_text(text)
    return ["--drc", str(paths["drc"]), "--slow", str(paths["slow"]), "--fast", str(paths["fast"])]


def test_figures_are_printed(tmp_path, capsys):
    args = write_reports(tmp_path, "", timing("1540.0", "0.25"), timing("1700.0", "0.11"))
    assert flow_figures.main(args) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0",
        "slack_slow_ns = 0.2500",
        "slack_fast_ns = 0.1100",
    ]


def test_missing_report_prints_no_figure(tmp_path, capsys):
    args = write_reports(tmp_path, "", timing("1540.0", "0.25"), None)
    assert flow_figures.main(args) != 0
    assert capsys.readouterr().out == ""


def test_garbled_report_prints_no_figure(tmp_path, capsys):
    args = write_reports(tmp_path, DRC_GARBLED, timing("1540.0", "0.25"), timing("1700.0", "0.11"))
    assert flow_figures.main(args) != 0
    assert capsys.readouterr().out == ""
