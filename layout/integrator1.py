#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# integrator1.py    layout of sampler1 and ota1 in klayout.db
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20), "diff":   (65, 20), "tap":    (65, 44),
    "poly":    (66, 20), "licon":  (66, 44), "polyres": (66, 13),
    "li":      (67, 20), "mcon":   (67, 44),
    "met1":    (68, 20), "via1":   (68, 44),
    "met2":    (69, 20), "via2":   (69, 44), "met2pin": (69, 16), "met2txt": (69, 5),
    "met3":    (70, 20), "via3":   (70, 44),
    "met4":    (71, 20), "via4":   (71, 44),
    "met5":    (72, 20),
    "capm":    (89, 44), "nsdm":   (93, 44), "psdm":   (94, 20), "npc":    (95, 20),
    "lvtn":    (125, 44), "hvntm": (125, 20), "hvi":    (75, 20), "lvid":   (81, 60),
    "rpm":     (86, 20),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Schematic reader
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params

    def value(self, key, default=None):
        return self.params.get(key, default)


def read_subcircuits(path):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subcircuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subcircuits


def parse_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    return number * scale.get(suffix[:1], 1.0)


def flatten(subcircuits, name, prefix="", mapping=None):
    """Kit devices of one subcircuit, with the m= copies as separate devices."""
    mapping = mapping or {}
    devices = []
    ideal = []
    for words in subcircuits[name]["elements"]:
        element = words[0]
        if element[0].lower() != "x":
            ideal.append(prefix + element)
            continue
        positional = [w for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = parse_number(value)
        model = positional[-1]
        nets = [mapping.get(net, prefix + net if prefix else net) for net in positional[:-1]]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            more, more_ideal = flatten(subcircuits, model, prefix + element + ".", inner)
            devices += more
            ideal += more_ideal
            continue
        copies = int(params.pop("m", 1))
        for index in range(copies):
            suffix = f".{index + 1}" if copies > 1 else ""
            devices.append(Device(prefix + element + suffix, model, nets, dict(params)))
    return devices, ideal


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.nwell = db.Region()
        self.dy = 0.0

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1 + self.dy), snap(y2 + self.dy)))
        if layer == "nwell":
            self.nwell.insert(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
            return
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, net, x, y, width=0.3):
        self.box("met2pin", x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.index["met2txt"]).insert(text)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        ox = x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2
        oy = y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(ox + i * pitch)
                y = snap(oy + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def finish(self):
        # Wells closer than their spacing rule are merged into one.
        merged = self.nwell.merged().sized(700).sized(-700)
        self.cell.shapes(self.index["nwell"]).insert(merged)


# Via stacks between metals, cut size, spacing and enclosures
VIA = {
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
METALS = ["met1", "met2", "met3", "met4"]


def via(canvas, lower, upper, x, y, width=0.0, height=0.0):
    """Cut or cut array from metal lower to metal upper, centred at (x, y)."""
    start = METALS.index(lower)
    stop = METALS.index(upper)
    for level in range(start, stop):
        name = f"via{level + 1}"
        size, space, below, above = VIA[name]
        w = max(width, size)
        h = max(height, size)
        canvas.cuts(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2, size, space)
        canvas.box(METALS[level], x - w / 2 - below, y - h / 2 - below,
                   x + w / 2 + below, y + h / 2 + below)
        canvas.box(METALS[level + 1], x - w / 2 - above, y - h / 2 - above,
                   x + w / 2 + above, y + h / 2 + above)
        if METALS[level + 1] == "met3":
            # a lone third-metal pad is below its minimum area
            canvas.box("met3", x - 0.275, y - 0.275, x + 0.275, y + 0.275)


# ----------------------------------------------------------------------------
# MOS unit
# ----------------------------------------------------------------------------
# Gates are vertical, with the diffusion from y = 0 to y = w. The body tap
# sits left of the diffusion and the gate contact right of it. Every
# terminal leaves as a first-metal column upwards, and each column is
# (net, x, y where the column starts).

SD = 0.29
TAP = 0.41
TAP_GAP = 0.40
UNIT_GAP = 0.60
KINDS = {
    "sky130_fd_pr__nfet_01v8":     ("n", ""),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvt"),
    "sky130_fd_pr__pfet_01v8":     ("p", ""),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvt"),
    "sky130_fd_pr__nfet_03v3_nvt": ("n", "nvt"),
}


def contact_column(canvas, x1, y1, x2, y2):
    """Diffusion contacts, local interconnect and the start of a metal column."""
    canvas.cuts("licon", x1, y1 + 0.04, x2, y2 - 0.04, 0.17, 0.17)
    canvas.box("li", x1, y1 - 0.04, x2, y2 + 0.04)
    canvas.cuts("mcon", x1, y1 + 0.02, x2, y2 - 0.02, 0.17, 0.19)
    xc = (x1 + x2) / 2
    canvas.box("met1", xc - 0.115, y1 - 0.04, xc + 0.115, y2 + 0.04)
    return y1 - 0.04


def mos_width(device):
    length = device.value("l")
    fingers = int(device.value("nf", 1))
    return TAP + TAP_GAP + fingers * (length + SD) + SD + 0.30 + 0.165 + UNIT_GAP


def draw_mos(canvas, device, x0):
    polarity, flavour = KINDS[device.model]
    drain, gate, source, body = device.nets
    length = device.value("l")
    fingers = int(device.value("nf", 1))
    width = device.value("w") / fingers
    columns = []

    # body tap
    tap_top = max(width, 0.53)
    canvas.box("tap", x0, 0, x0 + TAP, tap_top)
    start = contact_column(canvas, x0 + 0.12, 0.04, x0 + TAP - 0.12, tap_top - 0.04)
    columns.append((body, x0 + TAP / 2, start))
    tap_implant = "psdm" if polarity == "n" else "nsdm"
    canvas.box(tap_implant, x0 - 0.125, -0.125, x0 + TAP + 0.125, tap_top + 0.125)

    # diffusion and gates
    xd = x0 + TAP + TAP_GAP
    xe = xd + fingers * (length + SD) + SD
    canvas.box("diff", xd, 0, xe, width)
    implant = "nsdm" if polarity == "n" else "psdm"
    canvas.box(implant, xd - 0.125, -0.125, xe + 0.125, width + 0.125)
    for k in range(fingers + 1):
        xs = xd + k * (length + SD)
        net = source if k % 2 == 0 else drain
        start = contact_column(canvas, xs + 0.06, 0.04, xs + SD - 0.06, width - 0.04)
        columns.append((net, xs + SD / 2, start))
        if k < fingers:
            xg = xs + SD
            canvas.box("poly", xg, -0.13, xg + length, width + 0.14)
            if flavour == "nvt":
                canvas.box("lvid", xg - 0.1, -0.1, xg + length + 0.1, width + 0.1)

    # gate strip and its contact
    xc = xe + 0.30
    strip = (width + 0.14, width + 0.41)
    canvas.box("poly", xd + SD, strip[0], xc + 0.165, strip[1])
    canvas.box("licon", xc - 0.085, strip[0] + 0.05, xc + 0.085, strip[1] - 0.05)
    # npc encloses the poly contact by 0.10 on every side, and its lower
    # edge stays 0.09 above the diffusion, the least npc-to-gate space
    canvas.box("npc", xc - 0.185, strip[0] - 0.05, xc + 0.185, strip[1] + 0.05)
    canvas.box("li", xc - 0.085, strip[0] - 0.03, xc + 0.085, strip[1] + 0.05)
    canvas.box("mcon", xc - 0.085, strip[0] + 0.05, xc + 0.085, strip[1] - 0.05)
    canvas.box("met1", xc - 0.115, strip[0] - 0.01, xc + 0.115, strip[1] + 0.06)
    columns.append((gate, xc, strip[0] - 0.01))

    # threshold and oxide layers
    if flavour == "lvt":
        canvas.box("lvtn", xd - 0.18, -0.18, xe + 0.18, width + 0.18)
    if flavour == "nvt":
        canvas.box("lvtn", xd - 0.18, -0.18, xe + 0.18, width + 0.18)
        canvas.box("hvntm", xd - 0.185, -0.185, xe + 0.185, width + 0.185)
        canvas.box("hvi", x0 - 0.33, -0.33, xc + 0.5, max(tap_top, strip[1]) + 0.33)
    if polarity == "p":
        canvas.box("nwell", x0 - 0.18, -0.18, xe + 0.18, max(tap_top, width) + 0.18)

    top = max(tap_top, strip[1] + 0.06)
    return columns, x0 + mos_width(device), top


# ----------------------------------------------------------------------------
# Channel router
# ----------------------------------------------------------------------------
# One horizontal second-metal track for each net. First-metal columns rise
# from the device row below, and third- or fourth-metal wires fall from
# above. Every wire ends on its own net's track.

TRACK = 0.30
TRACK_PITCH = 0.90


def assign_tracks(order, nets, y_base):
    """Track heights in the written order; None leaves an empty track as a gap."""
    slots = []
    for net in order:
        if net is None:
            if slots and slots[-1] is not None:
                slots.append(None)
        elif net in nets:
            slots.append(net)
    slots += sorted(set(nets) - set(slots))
    while slots and slots[-1] is None:
        slots.pop()
    tracks = {net: y_base + 0.5 + i * TRACK_PITCH for i, net in enumerate(slots) if net}
    return tracks, y_base + 0.5 + len(slots) * TRACK_PITCH + 0.5


def draw_channel(canvas, tracks, rising, falling, ports):
    span = {}

    for net, x, start in rising:
        y = tracks[net]
        canvas.box("met1", x - 0.115, start, x + 0.115, y)
        canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        span.setdefault(net, []).append(x)

    for net, x, start, layer, width in falling:
        y = tracks[net]
        canvas.box(layer, x - width / 2, min(start, y - 0.2), x + width / 2, max(start, y + 0.2))
        via(canvas, "met2", layer, x, y)
        span.setdefault(net, []).append(x)

    for net, xs in span.items():
        y = tracks[net]
        canvas.box("met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        if net in ports:
            canvas.label(net, min(xs) - 0.1, y)


def route_channel(canvas, order, rising, falling, y_base, ports):
    nets = {n for n, *_ in rising + falling}
    tracks, top = assign_tracks(order, nets, y_base)
    draw_channel(canvas, tracks, rising, falling, ports)
    return tracks, top


def place_row(canvas, devices, x0):
    columns = []
    top = 0.0
    x = x0
    for device in devices:
        more, x, height = draw_mos(canvas, device, x)
        columns += more
        top = max(top, height)
    return columns, x, top


def ordered(devices, names):
    """Devices in the written order, then any the order does not name."""
    by_name = {d.name: d for d in devices}
    result = []
    for pattern in names:
        for device in devices:
            if device not in result and re.fullmatch(pattern, device.name):
                result.append(device)
    result += [d for d in devices if d not in result]
    return [d for d in result if d.name in by_name]


# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------
# Each unit is a square of capm over its own third-metal bottom plate, with
# its top plate on fourth metal. Active units reach the channel through the
# lane right of their column, bottom plates on third metal in the two inner
# slots and top plates on fourth metal in the two outer ones. Slots are 2 um
# apart to halve the coupling between the two summing nodes. Dummies tie
# both plates to the fifth-metal ring, which reaches VSS.

MIM_ENCLOSURE = 0.20
LANE = 9.10
SLOT = 2.00
ROW_GAP = 3.20


def mim_unit(canvas, x, y, side, via_pitch=0.8):
    """One MIM square with its lower-left plate corner at (x, y)."""
    plate = side + 2 * MIM_ENCLOSURE
    canvas.box("met3", x, y, x + plate, y + plate)
    canvas.box("capm", x + MIM_ENCLOSURE, y + MIM_ENCLOSURE,
               x + MIM_ENCLOSURE + side, y + MIM_ENCLOSURE + side)
    inset = MIM_ENCLOSURE + 0.195
    canvas.box("met4", x + inset, y + inset, x + plate - inset, y + plate - inset)
    canvas.cuts("via3", x + inset + 0.2, y + inset + 0.2, x + plate - inset - 0.2,
                y + plate - inset - 0.2, 0.2, via_pitch - 0.2)
    return plate


def draw_mim_array(canvas, grid, side, x0, y0):
    """grid rows from top to bottom; each entry (top net, bottom net) or None."""
    plate = side + 2 * MIM_ENCLOSURE
    pitch_x = plate + LANE
    pitch_y = plate + ROW_GAP
    rows = len(grid)
    falling = []
    ring = db.Region()
    active_rows = [r for r in range(rows) if any(grid[r])]

    for r, row in enumerate(grid):
        for c, entry in enumerate(row):
            x = x0 + c * pitch_x
            y = y0 + (rows - 1 - r) * pitch_y
            mim_unit(canvas, x, y, side)
            if entry is None:
                # dummy: both plates up to the fifth-metal ring
                xm = x + plate / 2
                canvas.box("met3", xm - 0.6, y + plate - 0.1, xm + 0.6, y + plate + 1.45)
                canvas.cuts("via3", xm - 0.45, y + plate + 0.1, xm + 0.45, y + plate + 1.3,
                            0.2, 0.2)
                canvas.box("met4", xm - 0.6, y + plate + 0.05, xm + 0.6, y + plate + 1.45)
                for yv in (y + plate + 0.75, y + plate / 2):
                    canvas.box("via4", xm - 0.4, yv - 0.4, xm + 0.4, yv + 0.4)
                right = x + plate + 0.5
                if c + 1 < len(row) and row[c + 1] is None:
                    right += LANE
                bottom = y - 0.5
                if r + 1 < rows and grid[r + 1][c] is None:
                    bottom -= ROW_GAP
                ring.insert(db.DBox(x - 0.5, bottom, right, y + plate + 1.6)
                            .to_itype(canvas.layout.dbu))
                continue

            top, bottom = entry
            slot = active_rows.index(r)
            lane = x + plate + 1.3
            inner = len(active_rows) - 1 - slot
            # bottom plate on third metal
            xs = lane + inner * SLOT + 0.25
            ym = y + plate / 2 - 3.0
            canvas.box("met3", x + plate - 0.1, ym - 0.25, xs + 0.25, ym + 0.25)
            falling.append((bottom, xs, ym + 0.25, "met3", 0.5))
            # top plate on fourth metal
            xs = lane + (len(active_rows) + inner) * SLOT + 0.25
            ym = y + plate / 2 + 3.0
            canvas.box("met4", x + plate - 0.6, ym - 0.25, xs + 0.25, ym + 0.25)
            falling.append((top, xs, ym + 0.25, "met4", 0.5))

    merged = ring.merged()
    canvas.cell.shapes(canvas.index["met5"]).insert(merged)
    width = len(grid[0]) * pitch_x - LANE
    height = rows * pitch_y
    return falling, width, height


# ----------------------------------------------------------------------------
# sampler1
# ----------------------------------------------------------------------------

SAMPLER_ROW = [
    r"XinAn", r"XinAp", r"XinBn", r"XinBp",
    r"XdacAn", r"XdacAp", r"XselAn", r"XselAp", r"XselAg",
    r"XselBg", r"XselBp", r"XselBn", r"XdacBp", r"XdacBn",
    r"XshN", r"XshP",
    r"XtrAn", r"XtrAp", r"XtrBp", r"XtrBn",
    r"XrtAn", r"XrtAp", r"XrtBp", r"XrtBn",
    r"XrsNn", r"XrsNp", r"XrsPp", r"XrsPn",
    r"XroNn", r"XroNp", r"XroPp", r"XroPn",
]

SAMPLER_TRACKS = ["VSS", "VDD", "VREF", "INP", "INN", "bota", "botb", "daca", "dacb",
                  "topa", "topb", "SUMP", "SUMN", "OUTP", "OUTN",
                  "P1D", "P1DB", "P2D", "P2DB", "BIT", "BITB", "P1", "P1B", "P2", "P2B",
                  "RST", "RSTB"]

# Array rows from the top, as in Cs1 = A, B and Ch1 = N (SUMN-OUTP), P (SUMP-OUTN)
SAMPLER_ARRAY = ["PNANP", "NPBPN"]


def sampler_array(devices):
    units = {}
    for device in devices:
        if device.model == "sky130_fd_pr__cap_mim_m3_1":
            units.setdefault(device.nets[0], []).append(device)
    caps = [d for d in devices if d.model == "sky130_fd_pr__cap_mim_m3_1"]
    sides = {(d.value("w"), d.value("l")) for d in caps}
    if len(sides) != 1 or sides.pop()[0] != caps[0].value("l"):
        raise SystemExit("sampler1: the array needs equal square MIM units")
    side = caps[0].value("w")

    pools = {"A": [d for d in caps if d.name == "XcsA"],
             "B": [d for d in caps if d.name == "XcsB"],
             "N": [d for d in caps if d.name.startswith("XchN")],
             "P": [d for d in caps if d.name.startswith("XchP")]}
    grid = []
    for pattern in SAMPLER_ARRAY:
        row = [None]
        for letter in pattern:
            device = pools[letter].pop(0)
            row.append((device.nets[0], device.nets[1]))
        row.append(None)
        grid.append(row)
    leftover = [d.name for pool in pools.values() for d in pool]
    if leftover:
        raise SystemExit(f"sampler1: units without a place in the array: {leftover}")
    width = len(grid[0])
    grid = [[None] * width] + grid + [[None] * width]
    return grid, side


def draw_sampler1(canvas, devices, ports):
    mos = [d for d in devices if d.model in KINDS]
    decap = [d for d in mos if d.name.startswith("Xdec")]
    switches = ordered([d for d in mos if d not in decap], SAMPLER_ROW)

    # decoupling row and its channel
    dec_columns, dec_end, dec_top = place_row(canvas, decap, 0.0)
    dec_tracks, y = route_channel(canvas, ["VSS", "VREF"], dec_columns, [], dec_top + 0.5, set())

    # switch row
    y_row = snap(y + 1.0)
    canvas.dy = y_row
    columns, switch_end, switch_top = place_row(canvas, switches, 0.0)
    canvas.dy = 0.0
    rising = [(net, x, start + y_row) for net, x, start in columns]
    channel_base = y_row + switch_top + 0.8

    # decoupling nets rise on third metal right of the switch row
    falling = []
    for k, net in enumerate(["VSS", "VREF"]):
        x = switch_end + 1.0 + k * 1.2
        yt = dec_tracks[net]
        via(canvas, "met2", "met3", x, yt)
        canvas.box("met2", min(x, dec_end) - 0.3, yt - TRACK / 2, max(x, dec_end) + 0.3,
                   yt + TRACK / 2)
        falling.append((net, x, yt, "met3", 0.5))

    # capacitor array above the channel
    grid, side = sampler_array(devices)
    channel_top = channel_base + 0.5 + (len(SAMPLER_TRACKS) + 2) * TRACK_PITCH + 0.5
    array_y = snap(channel_top + 1.5)
    more, array_width, array_height = draw_mim_array(canvas, grid, side, 0.0, array_y)
    falling += more

    # dummy ring to VSS through the lower-left dummy plate
    plate = side + 2 * MIM_ENCLOSURE
    falling.append(("VSS", plate / 2, array_y + 0.5, "met3", 1.0))

    route_channel(canvas, SAMPLER_TRACKS, rising, falling, channel_base, ports)
    return array_width, array_y + array_height


def draw_mim_row(canvas, caps, x0, y0):
    """Single MIM units side by side, each with a two-slot lane at its right."""
    falling = []
    x = x0
    top = y0
    for device in caps:
        side = device.value("w")
        if abs(side - device.value("l")) > 1e-6:
            raise SystemExit(f"{device.name}: square MIM units only")
        plate = mim_unit(canvas, x, y0, side)
        lane = x + plate + 1.3
        ym = y0 + plate / 2
        canvas.box("met3", x + plate - 0.1, ym - 1.0, lane + 0.5, ym - 0.5)
        falling.append((device.nets[1], lane + 0.25, ym - 0.5, "met3", 0.5))
        canvas.box("met4", x + plate - 0.6, ym + 0.5, lane + 1.5, ym + 1.0)
        falling.append((device.nets[0], lane + 1.25, ym + 1.0, "met4", 0.5))
        x = lane + 1.5 + 1.3
        top = max(top, y0 + plate)
    return falling, x, top


# ----------------------------------------------------------------------------
# High-resistance poly
# ----------------------------------------------------------------------------
# A resistor is a serpentine of straight segments joined by local
# interconnect at alternate ends, so that both terminals sit at the top.

RES_SEGMENTS = 20
RES_PITCH = 1.50
RES_HEAD = 2.16


def res_width(device):
    return RES_SEGMENTS * RES_PITCH + UNIT_GAP


def draw_res(canvas, device, x0):
    width = device.value("w")
    body = device.value("l") / RES_SEGMENTS
    height = body + 2 * (RES_HEAD - 0.08)
    columns = []
    for k in range(RES_SEGMENTS):
        x = x0 + 0.5 + k * RES_PITCH
        canvas.box("poly", x, 0, x + width, height)
        canvas.box("polyres", x, RES_HEAD - 0.08, x + width, height - RES_HEAD + 0.08)
        for y in (0.0, height - RES_HEAD):
            xm = x + width / 2
            canvas.box("licon", xm - 0.095, y + 0.08, xm + 0.095, y + 2.08)
            canvas.box("li", x, y, x + width, y + RES_HEAD)
            canvas.cuts("mcon", xm - 0.085, y + 0.09, xm + 0.085, y + 2.07, 0.17, 0.19)
            canvas.box("met1", x + 0.05, y + 0.03, x + width - 0.05, y + RES_HEAD - 0.03)
        if k + 1 < RES_SEGMENTS:
            y = 0.0 if k % 2 == 0 else height - RES_HEAD
            canvas.box("li", x, y, x + RES_PITCH + width, y + 0.6)
    canvas.box("rpm", x0 + 0.5 - 0.46, -0.2,
               x0 + 0.5 + (RES_SEGMENTS - 1) * RES_PITCH + width + 0.46, height + 0.2)
    canvas.box("psdm", x0 + 0.5 - 0.11, -0.11,
               x0 + 0.5 + (RES_SEGMENTS - 1) * RES_PITCH + width + 0.11, height + 0.11)
    canvas.box("npc", x0 + 0.5 - 0.095, -0.095,
               x0 + 0.5 + (RES_SEGMENTS - 1) * RES_PITCH + width + 0.095, height + 0.095)
    first = x0 + 0.5 + width / 2
    last = x0 + 0.5 + (RES_SEGMENTS - 1) * RES_PITCH + width / 2
    start = height - RES_HEAD + 0.03
    columns.append((device.nets[0], first, start))
    columns.append((device.nets[1], last, start))
    return columns, x0 + res_width(device), height


# ----------------------------------------------------------------------------
# ota1
# ----------------------------------------------------------------------------
# Two rows, each mirrored about its centre so that both halves see the same
# neighbours and the same wiring. The lower row holds the input quad, the
# idle and burst sinks and the resistors, the upper row the loads, the tail
# mirror, the output stage with its replica and the common-mode switches.
# "dummy:NAME" draws a copy of NAME with every terminal on its body supply,
# and SPLIT draws a device as equal parallel halves for the common-centroid
# quad.

SPLIT = {"xminp": 2, "xminn": 2}

OTA_ROWS = [
    [r"xrhp1", r"xmbp1", r"xmbp2", r"xmidlp.*",
     r"dummy:xminp", r"xminp_a", r"xminn_a", r"xminn_b", r"xminp_b", r"dummy:xminn",
     r"xmidln.*", r"xmbn2", r"xmbn1", r"xrhp2"],
    [r"xswrst\..*", r"xsw1a\..*", r"xsw2a\..*", r"xsw1b\..*", r"xsw2b\..*", r"xmsnkp.*",
     r"xmfolp", r"xmoutp", r"xmrepp", r"xmref",
     r"dummy:xmldpn", r"xmldpn", r"xmldpp", r"xmldnn", r"xmldnp", r"dummy:xmldnp",
     r"dummy:xmtail1", r"xmtail1", r"xmtail2", r"xmtail3", r"xmunit",
     r"xmtail4", r"xmtail5", r"xmtail6", r"dummy:xmtail6",
     r"xmcopy", r"xmrepn", r"xmoutn", r"xmfoln", r"xmsnkn.*",
     r"xsw2d\..*", r"xsw1d\..*", r"xsw2c\..*", r"xsw1c\..*", r"xmrep"],
]

OTA_CAPS = [r"xcrfp", r"xcsnp", r"xchp1", r"xcdv1", r"xccp",
            r"xccn", r"xcdv2", r"xchp2", r"xcsnn", r"xcrfn"]

# Empty tracks keep the clocks and burst gates away from the quiet nets
OTA_TRACKS = ["VSS", None, "gb1", "gb2", None, "P1", "P1B", "P2", "P2B", "RST", "RSTB", None,
              "VCM", "rbp", "rtp", "rbn", "rtn", None, "VDD", None, "cmfb", "vrep", None,
              "OUTP", "OUTN", None, "folp", "foln", None, "d1p", "d1n", None,
              "IBIAS", "vbn", None, "tail", "INP", "INN"]


def split(devices):
    result = []
    for device in devices:
        parts = SPLIT.get(device.name, 1)
        if parts == 1:
            result.append(device)
            continue
        for k in range(parts):
            params = dict(device.params)
            params["w"] = device.value("w") / parts
            result.append(Device(f"{device.name}_{chr(97 + k)}", device.model, device.nets, params))
    return result


def ota_rows(devices):
    by_name = {d.name: d for d in devices}
    rows = []
    used = set()
    for patterns in OTA_ROWS:
        row = []
        for pattern in patterns:
            if pattern.startswith("dummy:"):
                template = by_name.get(pattern[6:]) or by_name.get(pattern[6:] + "_a")
                if template is None:
                    continue
                polarity = KINDS[template.model][0]
                supply = "VSS" if polarity == "n" else "VDD"
                row.append(Device(f"dummy_{template.name}", template.model, [supply] * 4,
                                  dict(template.params)))
                continue
            for device in devices:
                if device.name not in used and re.fullmatch(pattern, device.name):
                    row.append(device)
                    used.add(device.name)
        rows.append(row)
    rows[-1] += [d for d in devices if d.name not in used]
    return rows


def draw_device_row(canvas, row, y):
    canvas.dy = y
    columns = []
    x = 0.0
    top = 0.0
    for device in row:
        if device.model.startswith("sky130_fd_pr__res"):
            more, x, height = draw_res(canvas, device, x)
        else:
            more, x, height = draw_mos(canvas, device, x)
        columns += [(net, cx, start + y) for net, cx, start in more]
        top = max(top, height)
    canvas.dy = 0.0
    return columns, x, y + top


def draw_ota1(canvas, devices, ports):
    active = split([d for d in devices if d.model in KINDS or d.model.startswith("sky130_fd_pr__res")])
    caps = ordered([d for d in devices if d.model == "sky130_fd_pr__cap_mim_m3_1"], OTA_CAPS)
    lower, upper = ota_rows(active)

    # lower row and its channel
    lower_columns, lower_end, lower_top = draw_device_row(canvas, lower, 0.0)
    lower_nets = {n for n, *_ in lower_columns}

    # upper row, its channel and the capacitors
    upper_y = 0.0
    probe_tracks, probe_top = assign_tracks(OTA_TRACKS, lower_nets, lower_top + 0.8)
    upper_y = snap(probe_top + 1.0)
    upper_columns, upper_end, upper_top = draw_device_row(canvas, upper, upper_y)
    channel_base = upper_top + 0.8
    upper_nets = {n for n, *_ in upper_columns} | {n for d in caps for n in d.nets}
    upper_tracks, channel_top = assign_tracks(OTA_TRACKS, upper_nets, channel_base)
    falling, cap_end, cap_top = draw_mim_row(canvas, caps, 0.0, snap(channel_top + 1.5))

    # third-metal links between the channels, placed clear of the capacitor lanes
    taken = [x for _, x, *_ in falling]
    lower_falling = []
    for net in sorted(lower_nets & upper_nets, key=OTA_TRACKS.index):
        xs = sorted(x for n, x, _ in lower_columns + upper_columns if n == net)
        x = snap(xs[len(xs) // 2])
        while any(abs(x - other) < 1.0 for other in taken):
            x = snap(x + 0.5)
        taken.append(x)
        lower_falling.append((net, x, probe_tracks[net], "met3", 0.5))
        falling.append((net, x, probe_tracks[net], "met3", 0.5))

    draw_channel(canvas, probe_tracks, lower_columns, lower_falling, ports - upper_nets)
    draw_channel(canvas, upper_tracks, upper_columns, falling, ports)
    return max(lower_end, upper_end, cap_end), cap_top


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def build(cell_name, spice, out):
    subcircuits = read_subcircuits(spice)
    devices, ideal = flatten(subcircuits, cell_name)
    if ideal:
        print(f"{cell_name}: not drawn, ideal elements {' '.join(ideal)}", file=sys.stderr)
    ports = set(subcircuits[cell_name]["ports"])

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    canvas = Canvas(layout, cell)
    if cell_name == "sampler1":
        width, height = draw_sampler1(canvas, devices, ports)
    elif cell_name == "ota1":
        width, height = draw_ota1(canvas, devices, ports)
    else:
        raise SystemExit(f"no placement for {cell_name}")
    canvas.finish()
    layout.write(str(out))
    box = cell.dbbox()
    print(f"{cell_name}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, {len(devices)} devices")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("spice")
    parser.add_argument("out")
    args = parser.parse_args()
    build(args.cell, args.spice, Path(args.out))


if __name__ == "__main__":
    main()
