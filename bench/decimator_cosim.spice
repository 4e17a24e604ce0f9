* ----------------------------------------------------------------------------
* decimator_cosim.spice    decimator RTL co-simulated through d_cosim
* ----------------------------------------------------------------------------

* The image is compiled by the cosim make target. A deck run from its own
* folder must pass an absolute path, as in image="$ROOT/build/decimator/decimator.vvp".
* An image that cannot be opened only gives a warning in ngspice, and the
* outputs then never leave their initial level. RST_N must be asserted after
* time 0, because Icarus sees no edge on an input that starts at its level.

.subckt decimator_rtl CLK RST_N START BIT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ D13 D14 D15 DONE RSTINT VPWR VGND image="build/decimator/decimator.vvp"

* Input buffers
* Kit buffers give each input a real gate load and hand sharp edges to the
* bridge, so its single threshold never sees a slow ramp.
xin_clk   CLK   VGND VGND VPWR VPWR clk_b   sky130_fd_sc_hd__buf_1
xin_rst   RST_N VGND VGND VPWR VPWR rst_n_b sky130_fd_sc_hd__buf_1
xin_start START VGND VGND VPWR VPWR start_b sky130_fd_sc_hd__buf_1
xin_bit   BIT   VGND VGND VPWR VPWR bit_b   sky130_fd_sc_hd__buf_1

abridge_in [clk_b rst_n_b start_b bit_b] [clk_d rst_n_d start_d bit_d] bridge_in
.model bridge_in adc_bridge in_low=0.8 in_high=0.8

* RTL
* d_cosim maps vectors most significant bit first.
artl [clk_d rst_n_d start_d bit_d]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d rstint_d] rtl_image
.model rtl_image d_cosim simulation="ivlng" sim_args=[{image}]

abridge_out [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done_d rstint_d]
+ [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 done_a rstint_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* Output drivers
* Kit buffers on VPWR set the output levels and the drive of a real cell.
xout0   a0       VGND VGND VPWR VPWR D0     sky130_fd_sc_hd__buf_1
xout1   a1       VGND VGND VPWR VPWR D1     sky130_fd_sc_hd__buf_1
xout2   a2       VGND VGND VPWR VPWR D2     sky130_fd_sc_hd__buf_1
xout3   a3       VGND VGND VPWR VPWR D3     sky130_fd_sc_hd__buf_1
xout4   a4       VGND VGND VPWR VPWR D4     sky130_fd_sc_hd__buf_1
xout5   a5       VGND VGND VPWR VPWR D5     sky130_fd_sc_hd__buf_1
xout6   a6       VGND VGND VPWR VPWR D6     sky130_fd_sc_hd__buf_1
xout7   a7       VGND VGND VPWR VPWR D7     sky130_fd_sc_hd__buf_1
xout8   a8       VGND VGND VPWR VPWR D8     sky130_fd_sc_hd__buf_1
xout9   a9       VGND VGND VPWR VPWR D9     sky130_fd_sc_hd__buf_1
xout10  a10      VGND VGND VPWR VPWR D10    sky130_fd_sc_hd__buf_1
xout11  a11      VGND VGND VPWR VPWR D11    sky130_fd_sc_hd__buf_1
xout12  a12      VGND VGND VPWR VPWR D12    sky130_fd_sc_hd__buf_1
xout13  a13      VGND VGND VPWR VPWR D13    sky130_fd_sc_hd__buf_1
xout14  a14      VGND VGND VPWR VPWR D14    sky130_fd_sc_hd__buf_1
xout15  a15      VGND VGND VPWR VPWR D15    sky130_fd_sc_hd__buf_1
xout_dn done_a   VGND VGND VPWR VPWR DONE   sky130_fd_sc_hd__buf_1
xout_rs rstint_a VGND VGND VPWR VPWR RSTINT sky130_fd_sc_hd__buf_1

.ends decimator_rtl
