* ---------------------------------------------------------------------------
* strobe_aid.spice    timepoints across the strobe at every corner
* ---------------------------------------------------------------------------

* After the clock corner ngspice can step over the comparator's regeneration
* in one step of about 6 ns, or cross the strobe's edge in one step of 0.6 ns
* or more, and settle on the wrong side. This flat source puts a corner every
* 1 ns from 11 to 29 ns after each rising CLK edge, which holds the step at
* the strobe to 0.3 ns. The strobe rises 13 to 14 ns after the edge at
* fast_hot, 18 ns at tt and 25 ns at slow_cold, and regenerates within 4 ns.
* The times follow tclk, because a period rounded to 3,876 ns drifts off the
* strobe by the third conversion. The corners start at the edge that takes
* START, since no decision of the hold-off is counted.
.param tfirst = {(holdoff + 0.5) * tclk}
VSTEP tstep 0 pwl(0 0 {tfirst} 0
+ {tfirst + 11n} 0 {tfirst + 12n} 0 {tfirst + 13n} 0 {tfirst + 14n} 0 {tfirst + 15n} 0
+ {tfirst + 16n} 0 {tfirst + 17n} 0 {tfirst + 18n} 0 {tfirst + 19n} 0 {tfirst + 20n} 0
+ {tfirst + 21n} 0 {tfirst + 22n} 0 {tfirst + 23n} 0 {tfirst + 24n} 0 {tfirst + 25n} 0
+ {tfirst + 26n} 0 {tfirst + 27n} 0 {tfirst + 28n} 0 {tfirst + 29n} 0
+ {tfirst + tclk} 0) r={tfirst}
RSTEP tstep 0 1meg
