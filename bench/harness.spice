* ---------------------------------------------------------------------------
* harness.spice    supplies, clock, reference and input of the ADC benches
* ---------------------------------------------------------------------------

* parents of the leaf cells
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/modulator.spice
.include spice/adc.spice

.param tclk = {1 / 258k}
.param tedge = 5n

* hold-off of the decimator after RST_N, in cycles, as in the RTL
.param holdoff = 64

* supply and reference
VDD   vdd    0  {vdd}
VREF  vref_s 0  {vref}
RREF  vref_s vref 1k

* bench clock, first rising edge at half a period
VCLK  clk_s  0  pulse(0 {vdd} {tclk / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
RCLK  clk_s  clk 1k

* timepoints across the strobe
* After the clock corner ngspice can step over the comparator's regeneration
* in one step of about 6 ns, or cross the strobe's edge in one step of 0.6 ns
* or more, and settle on the wrong side. This flat source puts a corner every
* 1 ns from 11 to 29 ns after each rising CLK edge, which holds the step at
* the strobe to 0.3 ns. The strobe rises 14 ns after the edge at fast_hot,
* 18 ns at tt and 25 ns at slow_cold, and regenerates within 4 ns. The times
* follow tclk, because a period rounded to 3,876 ns drifts off the strobe by
* the third conversion. The corners start at the edge that takes START, since
* no decision of the hold-off is counted.
.param tfirst = {(holdoff + 0.5) * tclk}
VSTEP tstep 0 pwl(0 0 {tfirst} 0
+ {tfirst + 11n} 0 {tfirst + 12n} 0 {tfirst + 13n} 0 {tfirst + 14n} 0 {tfirst + 15n} 0
+ {tfirst + 16n} 0 {tfirst + 17n} 0 {tfirst + 18n} 0 {tfirst + 19n} 0 {tfirst + 20n} 0
+ {tfirst + 21n} 0 {tfirst + 22n} 0 {tfirst + 23n} 0 {tfirst + 24n} 0 {tfirst + 25n} 0
+ {tfirst + 26n} 0 {tfirst + 27n} 0 {tfirst + 28n} 0 {tfirst + 29n} 0
+ {tfirst + tclk} 0) r={tfirst}
RSTEP tstep 0 1meg

* reset, asserted after time 0 so that the logic sees an edge
VRSTN rst_n_s 0 pwl(0 {vdd} 0.3u {vdd} {0.3u + tedge} 0 1.5u 0 {1.5u + tedge} {vdd})
RRSTN rst_n_s rst_n 1k

* differential input around VREF, through 1 kOhm a side
EINP  inp_s  vref_s vin 0  0.5
EINN  inn_s  vref_s vin 0 -0.5
RINP  inp_s  inp 1k
RINN  inn_s  inn 1k

* host loads on the outputs
CD0  d0  0 10f
CD1  d1  0 10f
CD2  d2  0 10f
CD3  d3  0 10f
CD4  d4  0 10f
CD5  d5  0 10f
CD6  d6  0 10f
CD7  d7  0 10f
CD8  d8  0 10f
CD9  d9  0 10f
CD10 d10 0 10f
CD11 d11 0 10f
CD12 d12 0 10f
CD13 d13 0 10f
CD14 d14 0 10f
CD15 d15 0 10f
CDONE done 0 10f
