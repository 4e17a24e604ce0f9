lorsig conversion: whole ADC as transistors, one conversion at +0.3 V

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.include bench/harness.spice
* the locked rows of this bench are judged at tt alone
.include bench/strobe_aid_tt.spice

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
* The clock source's own corners start most edges with steps of 0.05 ns, but
* ngspice sometimes landed a few picoseconds short of a corner and took its
* next step of 0.3 to 0.8 ns across the edge, and the counter then took a
* half-updated value (four edges of 262). Corners 0.2 ns apart over the
* first 1.6 ns of each edge keep the steps short there. None of them falls on
* a corner of the clock source.
VEDGE tclkedge 0 pwl(0 0 {tclk / 4} 0
+ {tclk / 2 + 0.15n} 0 {tclk / 2 + 0.35n} 0 {tclk / 2 + 0.55n} 0 {tclk / 2 + 0.75n} 0
+ {tclk / 2 + 0.95n} 0 {tclk / 2 + 1.15n} 0 {tclk / 2 + 1.35n} 0 {tclk / 2 + 1.55n} 0
+ {tclk + 0.15n} 0 {tclk + 0.35n} 0 {tclk + 0.55n} 0 {tclk + 0.75n} 0
+ {tclk + 0.95n} 0 {tclk + 1.15n} 0 {tclk + 1.35n} 0 {tclk + 1.55n} 0
+ {5 * tclk / 4} 0) r={tclk / 4}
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
