# ---------------------------------------------------------------------------
# test_decimator_netlist.py    transistor count of the decimator netlist
# ---------------------------------------------------------------------------

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "decimator" / "decimator.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The netlist has 218 cells and 2,591 transistors. Beside the logic it holds
# three clock buffers, one shared clock inverter for the falling-edge
# registers, and the three registers of the reset synchronizer and of the
# START kept during the hold-off. The bound is the count itself, because the
# conversion bench's run time grows with every transistor.
MAX_TRANSISTORS = 2591


def kit_transistors(path):
    counts = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            counts[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xXmM" and any("fet" in w for w in words[1:]):
            counts[current] += 1
    return counts


def netlist_transistors(netlist, counts):
    total = 0
    cells = 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            assert words[-1] in counts, f"{words[-1]} is not a kit cell"
            total += counts[words[-1]]
            cells += 1
    return cells, total


def test_decimator_transistor_count():
    assert NETLIST.is_file(), f"{NETLIST} is missing (make decimator-netlist)"
    assert KIT.is_file(), f"{KIT} is missing"
    cells, total = netlist_transistors(NETLIST, kit_transistors(KIT))
    assert cells > 100
    assert total <= MAX_TRANSISTORS


def test_count_of_a_known_netlist(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt inv A Y\nX0 Y A VGND VNB nfet\nX1 Y A VPWR VPB pfet\n.ends\n"
                   ".subckt nand A B Y\nX0 Y A n1 VNB nfet\nX1 n1 B VGND VNB nfet\n"
                   "X2 Y A VPWR VPB pfet\nX3 Y B VPWR VPB pfet\n.ends\n")
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top A Y\nx1 A VGND VGND VPWR VPWR n inv\n"
                       "x2 A n VGND VGND VPWR VPWR Y nand\ncw0 n VGND 1f\n.ends top\n")
    assert netlist_transistors(netlist, kit_transistors(kit)) == (2, 6)
