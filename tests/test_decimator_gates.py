# ---------------------------------------------------------------------------
# test_decimator_gates.py    decimator SPICE netlist simulated back in Verilog
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "decimator" / "decimator.spice"
RTL = ROOT / "rtl" / "decimator.sv"
TESTBENCH = ROOT / "tests" / "decimator_tb.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_VERILOG = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]

SUPPLIES = {"VPWR": "1'b1", "VGND": "1'b0"}


# ---------------------------------------------------------------------------
# SPICE to Verilog
# ---------------------------------------------------------------------------

def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit_pins(text):
    pins = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def identifier(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        return name
    return "\\" + name + " "


def verilog_netlist(text, kit_pins, outputs):
    """The top subcircuit as a Verilog module, one port a bit, pins by name."""
    lines = spice_lines(text)
    top = next(line.split() for line in lines if line.split()[0].lower() == ".subckt")
    name, ports = top[1], [port for port in top[2:] if port not in SUPPLIES]

    instances = []
    nets = set()
    for line in lines:
        words = line.split()
        if words[0][0] not in "xX":
            continue
        kind, nodes = words[-1], words[1:-1]
        assert kind in kit_pins, f"{kind} is not a kit subcircuit"
        pins = kit_pins[kind]
        assert len(pins) == len(nodes), f"{words[0]}: {len(nodes)} nodes for {len(pins)} pins"
        instances.append((words[0], kind, list(zip(pins, nodes))))
        nets.update(nodes)

    text = [f"module {name} ({', '.join(identifier(port) for port in ports)});"]
    for port in ports:
        direction = "output" if port in outputs else "input"
        text.append(f"    {direction} wire {identifier(port)};")
    for supply, level in SUPPLIES.items():
        text.append(f"    wire {supply} = {level};")
    for net in sorted(nets - set(ports) - set(SUPPLIES)):
        text.append(f"    wire {identifier(net)};")
    for instance, kind, pins in instances:
        connections = ", ".join(f".{pin}({identifier(node)})" for pin, node in pins)
        text.append(f"    {kind} {identifier(instance)} ({connections});")
    text.append("endmodule")
    return "\n".join(text) + "\n"


def simulate(sources, top, work, defines=()):
    image = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DUSE_POWER_PINS",
               *[f"-D{define}" for define in defines], "-s", top, "-o", str(image),
               *[str(source) for source in sources]]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    return result.stdout


# ---------------------------------------------------------------------------
# Decimator
# ---------------------------------------------------------------------------

# The testbench takes the bus as D[15:0], so a wrapper joins the bit ports.
WRAPPER = """\
module decimator (input wire CLK, input wire RST_N, input wire START, input wire BIT,
                  output wire [15:0] D, output wire DONE, output wire RSTINT);
    decimator_bits bits (.CLK(CLK), .RST_N(RST_N), .START(START), .BIT(BIT),
{bits}
                         .DONE(DONE), .RSTINT(RSTINT));
endmodule
"""

DECIMATOR_OUTPUTS = {f"D{i}" for i in range(16)} | {"DONE", "RSTINT"}


def test_decimator_netlist_runs_the_testbench(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing (make decimator-netlist)"
    for path in [KIT_SPICE, *KIT_VERILOG]:
        assert path.is_file(), f"{path} is missing"
    holdoff = re.search(r"parameter\s+int\s+HOLDOFF_CYCLES\s*=\s*(\d+)", RTL.read_text())
    assert holdoff, "HOLDOFF_CYCLES not found in the RTL"

    netlist = NETLIST.read_text().replace(".subckt decimator ", ".subckt decimator_bits ", 1)
    gates = tmp_path / "decimator_bits.v"
    gates.write_text(verilog_netlist(netlist, subcircuit_pins(KIT_SPICE.read_text()),
                                     DECIMATOR_OUTPUTS))
    wrapper = tmp_path / "decimator.v"
    bits = "\n".join(f"                         .D{i}(D[{i}])," for i in range(16))
    wrapper.write_text(WRAPPER.format(bits=bits))

    log = simulate([*KIT_VERILOG, gates, wrapper, TESTBENCH], "decimator_tb", tmp_path,
                   [f"GATE_HOLDOFF={holdoff.group(1)}"])
    (tmp_path / "gates.log").write_text(log)
    assert re.search(r"^words = [1-9]\d*$", log, re.M), log[-2000:]
    assert re.search(r"^failures = 0$", log, re.M), log[-2000:]
    assert re.search(r"^unknown_outputs = 0$", log, re.M), log[-2000:]


# ---------------------------------------------------------------------------
# Two-cell case
# ---------------------------------------------------------------------------

# Kit order of nand2_1 is A B VGND VNB VPB VPWR Y and of inv_1 A VGND VNB VPB
# VPWR Y, so the pair below is an AND gate.
PAIR = """\
.subckt pair A B Y VPWR VGND
x1 A B VGND VGND VPWR VPWR n1 sky130_fd_sc_hd__nand2_1
x2 n1 VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1
cw0 n1 VGND 1f
.ends pair
"""

PAIR_BENCH = """\
`timescale 1ns / 1ps
module pair_tb;
    reg a, b;
    wire y;
    integer errors = 0;
    pair dut (.A(a), .B(b), .Y(y));
    initial begin
        for (integer i = 0; i < 4; i++) begin
            {a, b} = i;
            #10;
            if (y !== (a & b))
                errors = errors + 1;
        end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
"""


def run_pair(tmp_path, netlist):
    kit = subcircuit_pins(KIT_SPICE.read_text())
    gates = tmp_path / "pair.v"
    gates.write_text(verilog_netlist(netlist, kit, {"Y"}))
    bench = tmp_path / "pair_tb.v"
    bench.write_text(PAIR_BENCH)
    log = simulate([*KIT_VERILOG, gates, bench], "pair_tb", tmp_path)
    found = re.search(r"^errors = (\d+)$", log, re.M)
    assert found, log[-2000:]
    return int(found.group(1))


def test_two_cells_in_kit_order(tmp_path):
    assert run_pair(tmp_path, PAIR) == 0


def test_two_cells_with_swapped_pins(tmp_path):
    swapped = PAIR.replace("x1 A B VGND VGND VPWR VPWR n1", "x1 A n1 VGND VGND VPWR VPWR B")
    assert swapped != PAIR
    assert run_pair(tmp_path, swapped) > 0


def test_continued_subcircuit_lines():
    pins = subcircuit_pins(".SUBCKT cell A B\n+ VGND VPWR\n+ Y w=1\nX0 Y A VGND VGND nfet\n.ends\n")
    assert pins == {"cell": ["A", "B", "VGND", "VPWR", "Y"]}
