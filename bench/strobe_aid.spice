* ---------------------------------------------------------------------------
* strobe_aid.spice    timepoints across the clock edge and the strobe
* ---------------------------------------------------------------------------

* ngspice can cross the strobe's edge in one step of 0.1 to 0.3 ns and
* resolve the comparator on the wrong side, which made three wrong decisions
* at fast_hot. Rerun from the same state with steps under 25 ps, each came out
* right, and the kickback drove x2' away from zero. This flat source places
* corners where the decision is made.
*
* A corner 0.2 ns into each rising CLK edge bounds the step across it. In one
* cycle of eight ngspice stepped 0.4 to 0.75 ns across that edge, and the
* clock generator then put the strobe up to 0.9 ns early, outside any narrow
* window.
*
* The first window, 11 to 29 ns after the first rising CLK edge, covers the
* strobe at every corner and repeats from the edge that takes START, since no
* decision of the hold-off is counted. Each deck that includes this file stops
* just after the first strobe, takes its time, and replaces the repeated
* window by seven corners from 1 ns before to 0.65 ns after it. The four
* corners 0.15 ns apart from 0.1 ns before to 0.35 ns after hold the step
* under 0.07 ns through the edge and the first regeneration, and the corner at
* 1 ns before bounds the steps of the clock generator's last stages. The
* later strobes land about 0.06 ns after the first, since the corners move
* the clock generator's timing too. The 22 points up to tfirst keep their
* places, since the repeat starts at that index. The times follow tclk,
* because a period rounded to 3,876 ns drifts off the strobe by the third
* conversion.
.param tcal = {tclk / 2}
.param tfirst = {(holdoff + 0.5) * tclk}
.csparam tcalstart = {tclk / 2}
.csparam tcalend = {tclk / 2 + 40n}
.csparam vhalf = {vdd / 2}
VSTEP tstep 0 pwl(0 0
+ {tcal + 0.2n} 0
+ {tcal + 11n} 0 {tcal + 12n} 0 {tcal + 13n} 0 {tcal + 14n} 0 {tcal + 15n} 0
+ {tcal + 16n} 0 {tcal + 17n} 0 {tcal + 18n} 0 {tcal + 19n} 0 {tcal + 20n} 0
+ {tcal + 21n} 0 {tcal + 22n} 0 {tcal + 23n} 0 {tcal + 24n} 0 {tcal + 25n} 0
+ {tcal + 26n} 0 {tcal + 27n} 0 {tcal + 28n} 0 {tcal + 29n} 0
+ {tfirst} 0
+ {tfirst + 0.2n} 0
+ {tfirst + 11n} 0 {tfirst + 12n} 0 {tfirst + 13n} 0 {tfirst + 14n} 0 {tfirst + 15n} 0
+ {tfirst + 16n} 0 {tfirst + 17n} 0 {tfirst + 18n} 0 {tfirst + 19n} 0 {tfirst + 20n} 0
+ {tfirst + 21n} 0 {tfirst + 22n} 0 {tfirst + 23n} 0 {tfirst + 24n} 0 {tfirst + 25n} 0
+ {tfirst + 26n} 0 {tfirst + 27n} 0 {tfirst + 28n} 0 {tfirst + 29n} 0
+ {tfirst + tclk} 0) r={tfirst}
RSTEP tstep 0 1meg
