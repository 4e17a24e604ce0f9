lorsig conversion: whole ADC as transistors, one conversion at +0.3 V

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.include bench/harness.spice
.include bench/strobe_aid.spice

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

* The latch's difference copied onto 100 pF, so that the step control
* follows the regeneration (bench/strobe_aid.spice); it loads no node.
BLATCH latch_diff 0 V = v(xadc.xmod.xquant.outp) - v(xadc.xmod.xquant.outm)
CLATCH latch_diff 0 100p

* timepoint after each rising clock edge
* The clock source's own corners start most edges with steps of 0.05 ns, but
* at about one rising edge in eight ngspice took no step cut at the corner
* and stepped 0.4 ns across the edge, and the counter then took a
* half-updated value (four edges of 262 in one conversion). One corner 0.2 ns
* into every rising edge bounds that step where the clock is still below the
* buffers' threshold, and the steps after it are cut again. No falling edge
* of the clock source skipped its cut. The earlier aid, corners 0.2 ns apart
* over the first 1.6 ns of both edges, took 13% more timepoints than two
* corners an edge, and two corners 6% more than this one (design notes,
* section 4).
VEDGE tclkedge 0 pwl(0 0 {tclk / 4} 0 {tclk / 2 + 0.2n} 0 {5 * tclk / 4} 0) r={tclk / 4}
RCLKEDGE tclkedge 0 1meg

* KLU solves the 2,500 decimator transistors about 1.4 times faster than
* Sparse. Bypass skips a device whose voltages and currents stayed within
* tolerance since its last evaluation, which most of the decimator's do
* between clock edges: it took 34% off the load time of this bench and read
* the power 2.3% high against the same run without it (design notes,
* section 5). The co-simulated benches gain nothing from it and keep it off.
.options klu bypass=1

.control
set num_threads=1
save clk xadc.bit xadc.rstint done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd#branch vref#branch xadc.xmod.x2p xadc.xmod.x2n xadc.xmod.strobe
* The strobe aid's window, narrowed to the first strobe's delay
* (bench/strobe_aid.spice): run to just past that strobe, measure it, place
* nine corners from 3 ns before to 5 ns after it in the repeated window, and
* go on.
stop when time > $&tcalend
* A maximum step of 200 ns in place of the loop benches' 50 ns saved 15% of
* the timepoints; the word still equals its bitstream's, and the power read
* 0.8% lower. This bench judges only the word against its own bits and the
* power, while dc_transfer keeps 50 ns for the loop's accuracy.
tran 20n $&tstop 0 200n
meas tran strobe_delay trig v(clk) val=$&vhalf rise=1 targ v(xadc.xmod.strobe) val=$&vhalf rise=1
let aid_old = @vstep[pwl]
let aid = vector(62) * 0
let j = 0
repeat 21
  let aid[j] = aid_old[j]
  let j = j + 2
end
repeat 9
  let aid[j] = aid_old[40] + strobe_delay + (j - 48) / 2 * 1n
  let j = j + 2
end
let aid[j] = aid_old[80]
alter @vstep[pwl] = aid
delete all
resume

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
