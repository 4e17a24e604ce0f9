lorsig conversion: whole ADC as transistors, one conversion at +0.3 V

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.include bench/harness.spice

.param n1 = {holdoff}
* START falls in the hold-off's last cycles, since RST_N's release passes two
* synchronizer flops first, and starts the conversion at the first idle edge.
.csparam tstop = {(n1 + 262) * tclk}

VSTART start_s 0 pwl(0 0
+ {n1 * tclk} 0 {n1 * tclk + tedge} {vdd} {(n1 + 1) * tclk} {vdd} {(n1 + 1) * tclk + tedge} 0)
RSTART start_s start 1k
VIN   vin 0 0.3

* ----------------------------------------------------------------------------
* ADC
* ----------------------------------------------------------------------------

XADC  vdd 0 vref inp inn clk start rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+     done adc

* timepoints across the decimator's clock edges
* With the step that the analog loop allows, ngspice crossed each clock edge
* of the 2,500 decimator transistors in steps of 0.5 to 3 ns, longer than a
* flop's clock-to-Q delay, and registers took values from the same edge: the
* hold-off counter read 0, 2, 3, 1. These corners, 0.15 ns apart, hold the
* step short where the buffered clocks reach the flops at tt (2.9 ns into the
* rising edge, 3.7 ns into the falling one), the only corner that this bench
* runs.
VEDGE tclkedge 0 pwl(0 0 {tclk / 2} 0
+ {tclk / 2 + 2.70n} 0 {tclk / 2 + 2.85n} 0 {tclk / 2 + 3.00n} 0 {tclk / 2 + 3.15n} 0
+ {tclk / 2 + 3.30n} 0 {tclk / 2 + 3.45n} 0 {tclk / 2 + 3.60n} 0 {tclk / 2 + 3.75n} 0
+ {tclk / 2 + 3.90n} 0 {tclk / 2 + 4.05n} 0 {tclk / 2 + 4.20n} 0
+ {tclk + 3.10n} 0 {tclk + 3.25n} 0 {tclk + 3.40n} 0 {tclk + 3.55n} 0
+ {tclk + 3.70n} 0 {tclk + 3.85n} 0 {tclk + 4.00n} 0 {tclk + 4.15n} 0
+ {tclk + 4.30n} 0 {tclk + 4.45n} 0 {tclk + 4.60n} 0
+ {3 * tclk / 2} 0) r={tclk / 2}
RCLKEDGE tclkedge 0 1meg

* KLU solves the 2,500 decimator transistors about 1.4 times faster than Sparse
.options klu

.control
set num_threads=1
save clk xadc.bit xadc.rstint done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd#branch vref#branch xadc.xmod.x2p xadc.xmod.x2n xadc.xmod.strobe
tran 20n $&tstop 0 50n

let word = (v(d0) gt 0.8) + 2 * (v(d1) gt 0.8) + 4 * (v(d2) gt 0.8) + 8 * (v(d3) gt 0.8)
+ + 16 * (v(d4) gt 0.8) + 32 * (v(d5) gt 0.8) + 64 * (v(d6) gt 0.8) + 128 * (v(d7) gt 0.8)
+ + 256 * (v(d8) gt 0.8) + 512 * (v(d9) gt 0.8) + 1024 * (v(d10) gt 0.8) + 2048 * (v(d11) gt 0.8)
+ + 4096 * (v(d12) gt 0.8) + 8192 * (v(d13) gt 0.8) + 16384 * (v(d14) gt 0.8) + 32768 * (v(d15) gt 0.8)
let bit = v(xadc.bit)
let rstint = v(xadc.rstint)
let ivdd = i(vdd)
let ivref = i(vref)
let x2 = v(xadc.xmod.x2p) - v(xadc.xmod.x2n)
let strobe = v(xadc.xmod.strobe)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) bit rstint v(done) word ivdd ivref x2 strobe
rusage all
.endc
.end
