#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet curves from named runs
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy                       # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, transfer   # noqa: E402

SIZE = (5.0, 3.0)

# cycle of the settling bench's 0.8 V step
STEP_CYCLE = 11
DPI = 90


def read_columns(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{path} holds no data")
    data = numpy.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def corner_of(run):
    values = json.loads((Path(run) / "corner.json").read_text())
    return loop.Corner(**values)


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Model curves
# ---------------------------------------------------------------------------

def transfer_plot(run, path):
    corner = corner_of(run)
    corner.kt_c = False
    corner.thermal1_v_rthz = 0.0
    volts = numpy.linspace(-0.6, 0.6, 1201)
    words, _, _ = loop.convert(volts, corner)
    read = transfer.word_to_volts(words)
    error = (read - volts) / transfer.LSB
    ends = numpy.polyfit(volts[[0, -1]], read[[0, -1]], 1)
    nonlinearity = (read - numpy.polyval(ends, volts)) / transfer.LSB

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(volts, error, lw=0.8, label="reading error")
    axis.plot(volts, nonlinearity, lw=0.8, label="after endpoint fit")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("LSB (12 bit)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path, f"model without noise, 1,201 DC inputs, block figures of {run}")


def spectrum_plot(run, path):
    corner = corner_of(run)
    record, _, _ = loop.sine_record(corner)
    window = numpy.asarray(record) - numpy.mean(record)
    spectrum = numpy.abs(numpy.fft.rfft(window)) / (len(window) / 2)
    full_scale = transfer.FULL_SCALE / 2
    power = 20 * numpy.log10(numpy.maximum(spectrum / full_scale, 1e-12))
    rate = transfer.CLOCK_HZ / (transfer.CYCLES + transfer.RESET_CYCLES)
    frequency = numpy.arange(len(spectrum)) * rate / len(window)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], power[1:], lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-160, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"SNDR {loop.sndr_db(record):.1f} dB", fontsize=8)
    save(figure, path, f"model, 4,096 conversions of a -1 dBFS sine, block figures of {run}")


# ---------------------------------------------------------------------------
# Transistor curves
# ---------------------------------------------------------------------------

def loop_gain_plot(run, path):
    data = read_columns(Path(run) / "loop_gain.txt")
    frequency = data["frequency"]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True)
    for suffix, label in (("a", "P1"), ("b", "P2")):
        gain.semilogx(frequency, data[f"tdb{suffix}"], lw=0.8, label=label)
        phase.semilogx(frequency, data[f"tph{suffix}"], lw=0.8, label=label)
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="0.5", lw=0.5)
    gain.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    save(figure, path, f"ota1_loop with ota1 and sampler1 extracted, {run}")


def settling_plot(run, path):
    data = read_columns(Path(run) / "settling.txt")
    period = 1e6 / transfer.CLOCK_HZ
    start = (STEP_CYCLE + 1) * period
    time = data["time"] * 1e6 - start
    shown = (time > -0.2) & (time < period / 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[shown], data["vd"][shown], lw=0.8)
    axis.set_xlabel("time from the start of P2 (us)")
    axis.set_ylabel("x1' differential (V)")
    axis.grid(alpha=0.3)
    save(figure, path, f"settling, 0.8 V step, ota1 and sampler1 extracted, {run}")


def main():
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("--model", help="run folder of the transfer bench")
    parser.add_argument("--loop", help="run folder of ota1_loop")
    parser.add_argument("--settling", help="run folder of the settling bench")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if arguments.model:
        transfer_plot(arguments.model, out / "transfer.png")
        spectrum_plot(arguments.model, out / "spectrum.png")
    if arguments.loop:
        loop_gain_plot(arguments.loop, out / "loop_gain.png")
    if arguments.settling:
        settling_plot(arguments.settling, out / "settling.png")


if __name__ == "__main__":
    main()
