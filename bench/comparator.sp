lorsig comparator: decision time, sense and supply current
* ----------------------------------------------------------------------------
* comparator.sp    comparator decision time, sense and supply current
* ----------------------------------------------------------------------------

.param period = 3.876u
.param half   = 1.938u
.param edge   = 5n
.csparam supply = {vdd}

* the default reltol of 1e-3 is 1.8 mV on the regeneration nodes, larger than the
* overdrive, and resolves 1 mV decisions to the wrong side
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vlogic vlogic 0  {vdd}

* ----------------------------------------------------------------------------
* Clock and inputs
* ----------------------------------------------------------------------------

* the clock is low for the first half period, so every node starts precharged
Vclk   clksrc 0  pulse(0 {vdd} {half} {edge} {edge} {half-edge} {period})
Rclk   clksrc clk  1k

* differential input, changed in the middle of each precharge
* cycle 0 sets BIT low with -10 mV, then +1 mV and -1 mV alternate
Vinp   inpsrc 0  pwl(0 0.895
+                    4.845u 0.895   4.850u 0.9005
+                    8.721u 0.9005  8.726u 0.8995
+                    12.597u 0.8995 12.602u 0.9005
+                    16.473u 0.9005 16.478u 0.8995)
Vinn   innsrc 0  pwl(0 0.905
+                    4.845u 0.905   4.850u 0.8995
+                    8.721u 0.8995  8.726u 0.9005
+                    12.597u 0.9005 12.602u 0.8995
+                    16.473u 0.8995 16.478u 0.9005)
Rinp   inpsrc inp  1k
Rinn   innsrc inn  1k

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------

Xdut   vdd 0 inp inn clk bit bitb  comparator

* sampler switch gates on each output, and the decimator input on BIT
Cbit   bit    0  30f
Cbitb  bitb   0  30f
Xflop  0 bit 0 0 vlogic vlogic flopq  sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(clk) v(bit) v(bitb) i(vdd)
tran 1n 19.38u
let mid = supply/2

* decision times: cycle 1 is +1 mV, cycle 2 is -1 mV
meas tran tup   trig v(clk) val=$&mid rise=1 td=5.0u  targ v(bit) val=$&mid rise=1 td=5.0u
meas tran tdown trig v(clk) val=$&mid rise=1 td=8.9u  targ v(bit) val=$&mid fall=1 td=8.9u

* decision sense at the end of each evaluation
meas tran bit1  find v(bit) at=6.8u
meas tran bit2  find v(bit) at=10.7u
meas tran bit3  find v(bit) at=14.5u
meas tran bit4  find v(bit) at=18.4u
meas tran bitb1 find v(bitb) at=6.8u
meas tran bitb2 find v(bitb) at=10.7u
meas tran bitb3 find v(bitb) at=14.5u
meas tran bitb4 find v(bitb) at=18.4u

* supply current over the four decisions
meas tran iavg avg i(vdd) from=3.876u to=19.38u

let high = 0.9*supply
let low  = 0.1*supply
let ones  = (bit1 gt high) & (bit3 gt high) & (bitb2 gt high) & (bitb4 gt high)
let zeros = (bit2 lt low) & (bit4 lt low) & (bitb1 lt low) & (bitb3 lt low)
let bit_ok = ones & zeros

let t_decide_ns = tup*1e9
print t_decide_ns
let t_decide_ns = tdown*1e9
print t_decide_ns
print bit_ok
let i_avg_ua = -iavg*1e6
print i_avg_ua
.endc

.end
