# ----------------------------------------------------------------------------
# synth.tcl    decimator synthesis onto sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set out     "build/decimator"

# Read and map
read_liberty -lib $liberty
read_verilog -sv rtl/decimator.sv
synth -top decimator -flatten
dfflibmap -liberty $liberty

# The kit has no falling-edge flip-flop without reset, so such a register
# would map to dfxtp_1 with its own clock inverter; merge any such inverters.
opt_merge
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Clock buffers
# The SPICE netlist gets no clock tree from the flow, so CLK enters through a
# clkbuf_4, and each clock net gets another to drive its registers.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A -inpad sky130_fd_sc_hd__clkbuf_4 X:A
opt_clean -purge

# Constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Outputs
tee -o $out/synth_stat.txt stat -liberty $liberty
write_json $out/decimator.json
write_verilog -noattr $out/decimator_synth.v
