# ---------------------------------------------------------------------------
# test_decimator_netlist.py    transistor count of the decimator netlist
# ---------------------------------------------------------------------------

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "decimator" / "decimator.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The netlist has 202 cells and 2,317 transistors, with 47 flip-flops. Beside
# the logic it holds two clock buffers and the three registers of the reset
# synchronizer and of the START kept during the hold-off. The bound is the
# count itself, because the conversion bench's run time grows with every
# transistor.
MAX_TRANSISTORS = 2317
SAMPLING = ROOT / "build" / "decimator" / "decimator_sampling.spice"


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


def test_sampling_netlist_holds_the_clock_path_and_the_registers_that_take_bit():
    assert SAMPLING.is_file(), f"{SAMPLING} is missing (make decimator-netlist)"
    lines = [line.split() for line in SAMPLING.read_text().splitlines() if line.startswith("x")]
    registers = [words for words in lines if "__df" in words[-1]]
    buffers = [words for words in lines if "__df" not in words[-1]]

    # acc2 and D, both fed from BIT
    assert len(registers) == 32
    assert all(words[1] == "bit_clock" and words[2] == "BIT" for words in registers)
    assert buffers[0][1] == "CLK" and buffers[-1][-2] == "bit_clock"
    for earlier, later in zip(buffers, buffers[1:]):
        assert earlier[-2] == later[1]

    # The same clock net in the whole netlist
    clocked = [line.split() for line in NETLIST.read_text().splitlines()
               if line.startswith("x") and "__df" in line.split()[-1]]
    assert sum(words[1] == "bit_clock" for words in clocked) >= len(registers)
