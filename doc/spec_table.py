#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spec_table.py    datasheet table of every row from values.csv
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "adc.limits.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- table: written by doc/spec_table.py -->"
END = "<!-- end of table -->"

# Where each bench's figure comes from
SOURCE = {
    "logic": "RTL and gates (Icarus)",
    "flow": "routed decimator (OpenROAD)",
    "startup": "schematic",
    "ota2_loop": "schematic",
}
EXTRACTED = "transistors, ota1 and sampler1 extracted"
ROW_SOURCE = {
    "sndr": "model",
    "model_agreement": "model against transistors",
    "offset_mismatch": EXTRACTED + ", ten mismatch samples",
}


def read_values(path):
    values = {}
    with open(path) as f:
        for record in csv.DictReader(f):
            if record["row"] == "row":
                continue
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                continue
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def pending_rows(path):
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        match = re.fullmatch(r"adc:spec:([a-z_0-9*]+)", key)
        if match:
            rows.add(match.group(1))
    return rows


def is_pending(name, pending):
    return any(re.fullmatch(key.replace("*", ".*"), name) for key in pending)


def worst(spec, figures):
    if "max" in spec and "min" not in spec:
        return max(figures)
    if "min" in spec and "max" not in spec:
        return min(figures)
    middle = (spec["max"] + spec["min"]) / 2
    return max(figures, key=lambda value: abs(value - middle))


def margin(spec, value):
    if "max" in spec and "min" in spec:
        return min(spec["max"] - value, value - spec["min"])
    if "max" in spec:
        return spec["max"] - value
    return value - spec["min"]


def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec and "min" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def table(values, run, pending):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    lines = [BEGIN, "",
             f"Figures from `signoff run signoff/adc.toml`, {run}. Each cell is the worst value printed at that"
             " corner, and the margin is the worst over the corners.", "",
             "| Row | Limit | tt | slow_cold | fast_hot | Margin | Source |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = values.get(name, {})
        cells = []
        every = []
        for corner in CORNERS:
            figures = found.get(corner)
            if figures:
                value = worst(spec, figures)
                every.append(value)
                cells.append(number(value))
            else:
                cells.append("")
        if every:
            worst_margin = min(margin(spec, value) for value in every)
            margin_text = number(worst_margin)
            if worst_margin < 0:
                margin_text += " (missed)"
        else:
            margin_text = "not measured"
        if is_pending(name, pending):
            margin_text += ", pending"
        if spec.get("stretch"):
            name += " (stretch)"
        source = ROW_SOURCE.get(spec["name"], SOURCE.get(bench, EXTRACTED))
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {margin_text} | {source} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="spec_table")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()

    text = Path(arguments.datasheet).read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{arguments.datasheet} has no table markers")
    block = table(read_values(arguments.values), arguments.run, pending_rows(PENDING))
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(arguments.datasheet).write_text(head + block + tail)


if __name__ == "__main__":
    main()
