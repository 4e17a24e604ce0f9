#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer.py    transistor conversions, block runs and the model
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import measure  # noqa: E402
from model import loop, transfer  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
INPUTS = (-0.6, 0.0, 0.6)

# Decks
# Each deck runs as signoff would run it alone, from the header and netlist
# of this corner, in a folder of its own. The conversions come first, since
# they are the longest run and every row of this bench needs them.
DECKS = {
    "conversions":   "bench/transfer.sp",
    "ota1_loop":     "bench/ota1_loop.sp",
    "ota2_loop":     "bench/ota2_loop.sp",
    "settling":      "bench/settling.sp",
    "ota1_noise":    "bench/ota1_noise.sp",
    "switch_charge": "bench/switch_charge.sp",
}

# RST and RSTB reach their rails within 0.5 ns of crossing mid-supply at
# every corner of the clockgen bench
RAIL_DELAY = 2e-9

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def write_deck(name, header, netlist, folder):
    source = (ROOT / DECKS[name]).read_text().splitlines()
    body = []
    for line in source[1:]:
        line = line.replace("$ROOT", str(ROOT))
        line = re.sub(r"^\.include\s+(bench/\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
        body.append(line)
    deck = [source[0], f".include {header}", f".include {netlist}"] + body
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def run_deck(name, header, netlist, base):
    folder = base / name
    write_deck(name, header, netlist, folder)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {folder / 'run.log'}")
    return folder


def figures(folder):
    """Every 'name = value' line of a run's log, by name."""
    found = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def one(found, name, pick=min):
    values = found.get(name)
    if not values:
        raise BenchError(f"{name} was not printed")
    if any(not math.isfinite(value) for value in values):
        raise BenchError(f"{name} is not finite")
    return pick(values)


def worst_difference(model_volts, transistor_volts):
    """Largest |model - transistors| over the inputs, in percent of full scale."""
    model_volts = numpy.asarray(model_volts, dtype=float)
    transistor_volts = numpy.asarray(transistor_volts, dtype=float)
    if model_volts.shape != transistor_volts.shape or model_volts.size == 0:
        raise BenchError("model and transistor conversions do not pair up")
    return float(numpy.max(numpy.abs(model_volts - transistor_volts))) / transfer.FULL_SCALE * 100


# ---------------------------------------------------------------------------
# Transistor conversions
# ---------------------------------------------------------------------------

def reset_figures(table, level):
    """Reset switch gates from the release of each conversion to its end.

    A conversion runs from the fall of RST that follows a fall of RSTINT to
    the next rise of RSTINT. A glitch is a rise of RST or a fall of RSTB in
    it, counted once for the pair, and the extremes of both gates show a
    partial one.
    """
    time = measure.column(table, "time")
    rstint = measure.column(table, "rstint")
    rst = measure.column(table, "rst")
    rstb = measure.column(table, "rstb")
    starts = measure.crossings(time, rstint, level, "fall")
    ends = measure.crossings(time, rstint, level, "rise")
    released = measure.crossings(time, rst, level, "fall")
    rises = measure.crossings(time, rst, level, "rise")
    falls = measure.crossings(time, rstb, level, "fall")
    if len(starts) == 0:
        raise BenchError("RSTINT never falls")

    count = 0
    rst_peak, rstb_dip = 0.0, float("inf")
    for start in starts:
        later = released[released > start]
        if len(later) == 0:
            raise BenchError(f"RST does not fall after RSTINT falls at {start * 1e6:.3f} us")
        following = ends[ends > start]
        end = following[0] if len(following) else time[-1]
        if later[0] >= end:
            raise BenchError(f"RST does not fall before RSTINT rises again at {end * 1e6:.3f} us")
        count += max(int(numpy.count_nonzero((rises > later[0]) & (rises < end))),
                     int(numpy.count_nonzero((falls > later[0]) & (falls < end))))

        # from 2 ns after the release, when both gates have reached their rails
        inside = (time > later[0] + RAIL_DELAY) & (time < end)
        rst_peak = max(rst_peak, float(numpy.max(rst[inside])))
        rstb_dip = min(rstb_dip, float(numpy.min(rstb[inside])))

    print(f"* {len(starts)} conversions, RST at most {rst_peak * 1e3:.1f} mV and RSTB at least"
          f" {rstb_dip:.3f} V between the release and the next reset")
    measure.show("reset_glitches", float(count))
    measure.show("rst_running_max_v", rst_peak)
    measure.show("rstb_running_min_v", rstb_dip)


def transistor_words(header, netlist, base):
    """Words of the three conversions, with their static figures and decisions printed."""
    folder = run_deck("conversions", header, netlist, base)
    table = measure.read_table(folder / measure.WAVES)
    level = float(environment("SIGNOFF_VDD")) / 2
    _, words = measure.transfer_figures(list(INPUTS), table, level)
    if len(words) != len(INPUTS):
        raise BenchError(f"the conversions gave {len(words)} words, not {len(INPUTS)}")
    reset_figures(table, level)
    return words


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def corner_figures(header, netlist, base):
    """Model parameters of this corner from its block runs."""
    ota1 = figures(run_deck("ota1_loop", header, netlist, base))
    ota2 = figures(run_deck("ota2_loop", header, netlist, base))
    settling = figures(run_deck("settling", header, netlist, base))
    noise = figures(run_deck("ota1_noise", header, netlist, base))
    charge = figures(run_deck("switch_charge", header, netlist, base))

    # integrator 2 settles with one pole at its loop's lower crossover
    gbw2 = one(ota2, "gbw_mhz") * 1e6
    settle2_us = loop.SETTLING_CONSTANTS / (2 * math.pi * gbw2) * 1e6

    return loop.Corner(
        temp_c=float(environment("SIGNOFF_TEMP")),
        gain1_db=one(ota1, "gain_db"),
        gain2_db=one(ota2, "gain_db"),
        settle1_us=one(settling, "settle_us", max),
        settle2_us=settle2_us,
        thermal1_v_rthz=one(noise, "thermal_estimate_nv") * 1e-9,
        flicker1_corner_hz=one(noise, "flicker_corner_estimate_khz") * 1e3,
        kt_c=True,
        switch_step1_v=one(charge, "switch_step_uv") * 1e-6,
    )


def model_figures(corner, transistors, seed):
    # The nominal corners draw no mismatch, so offset1_v stays at zero. The
    # step of switch_charge carries the offset that the conversions show at
    # these corners, the switches' charge and the simulator's own.
    model = loop.dc_words(INPUTS, corner, seed)
    record, x1_sine, x2_sine = loop.sine_record(corner, seed)
    x1_sweep, x2_sweep = loop.sweep_maxima(corner)
    difference = worst_difference(transfer.word_to_volts(numpy.array(model)),
                                  transfer.word_to_volts(numpy.array(transistors)))

    print("* model figures; clocked noise is an estimate from .noise")
    for volts, word, word_model in zip(INPUTS, transistors, model):
        print(f"* input {volts:+.2f} V  transistors {word}  model {word_model}")
    print(f"* gain {corner.gain1_db:.1f} and {corner.gain2_db:.1f} dB, settling {corner.settle1_us:.3f}"
          f" and {corner.settle2_us:.3f} us, {corner.thermal1_v_rthz * 1e9:.1f} nV/rtHz,"
          f" flicker corner {corner.flicker1_corner_hz / 1e3:.2f} kHz")
    print(f"* switch step {corner.switch_step1_v * 1e6:+.1f} uV a cycle on x1'")
    measure.show("sndr_db", loop.sndr_db(record))
    measure.show("dc_error_pct", difference)
    measure.show("x1_max_sweep_v", x1_sweep)
    measure.show("x2_max_sweep_v", x2_sweep)
    measure.show("x1_max_sine_v", x1_sine)
    measure.show("x2_max_sine_v", x2_sine)


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    base = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    transistors = transistor_words(header, netlist, base)
    corner = corner_figures(header, netlist, base)
    (base / "corner.json").write_text(json.dumps(dataclasses.asdict(corner), indent=1) + "\n")
    model_figures(corner, transistors, seed)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
