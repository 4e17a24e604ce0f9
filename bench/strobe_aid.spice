* ---------------------------------------------------------------------------
* strobe_aid.spice    timepoints across the comparator's strobe
* ---------------------------------------------------------------------------

* After the clock corner ngspice can step over the comparator's regeneration
* in one step of about 6 ns, or cross the strobe's edge in one step of 0.6 ns
* or more, and settle on the wrong side. This flat source holds the step
* there to 0.3 ns with a corner every 1 ns.
*
* Steps of 0.1 to 0.5 ns inside the regeneration still turned a few decisions
* within 8 mV of zero, two or three of 768 at fast_hot. The latch's difference
* grows as exp(t/tau) there, and an implicit step longer than about 2 tau
* turns its sign: the trapezoidal factor (1 + h/2tau) / (1 - h/2tau) is
* negative, and outp - outm went -30, -116, +1155 mV in two steps. The step
* control did not stop it, since it weighs each node's error against that
* node's own charge, and the difference is a few mV on nodes near VDD. Each
* deck with the comparator in its loop (transfer, offset, conversion,
* bit_timing, powerup) therefore copies outp - outm onto a 100 pF capacitor
* by a controlled source (BLATCH, CLATCH), which loads no node; there the
* charge tolerance of 1e-14 C is 0.1 mV of difference, and the step control
* holds the steps inside the growth. With it the comparator alone, strobed
* by a kit inverter at the loop decks' settings, decided three sets of 120
* inputs of 0.3 to 8 mV right at each corner, where without it 0 to 69 of 120
* went wrong; it added about 10% to that deck's timepoints (design notes,
* section 9). The corners below stay, since without them the strobe's edge
* is crossed in one long step, and with a 1 pF copy but no corners 13 to 17
* of 120 still went wrong.
*
* The window cannot shrink to the strobe alone. The clock generator's
* simulated timing moves with the steps before the strobe, and with corners
* only from 1 ns before it the strobe came up to 2.4, 3.3 and 4.3 ns early at
* fast_hot, tt and slow_cold, outside the window, in one cycle of nine to five.
*
* Its first corners lie 11 to 29 ns after the first rising CLK edge, which
* covers the strobe at every corner (13 to 14 ns after the edge at fast_hot,
* 17 to 18 ns at tt, 25 ns at slow_cold), and the same window repeats each
* cycle from the edge that takes START, since no decision of the hold-off is
* counted. Each deck that includes this file stops just after the first
* strobe, measures its delay from the CLK edge, and replaces the repeated
* window by nine corners from 3 ns before to 5 ns after that delay, which
* saves about 40 timepoints a cycle; within a run the delay moved by at most
* 1.3 ns (tt, co-simulated). The 21 points up to tfirst keep their places,
* since the repeat starts at that index. The times follow tclk, because a
* period rounded to 3,876 ns drifts off the strobe by the third conversion.
.param tcal = {tclk / 2}
.param tfirst = {(holdoff + 0.5) * tclk}
.csparam tcalend = {tclk / 2 + 40n}
.csparam vhalf = {vdd / 2}
VSTEP tstep 0 pwl(0 0
+ {tcal + 11n} 0 {tcal + 12n} 0 {tcal + 13n} 0 {tcal + 14n} 0 {tcal + 15n} 0
+ {tcal + 16n} 0 {tcal + 17n} 0 {tcal + 18n} 0 {tcal + 19n} 0 {tcal + 20n} 0
+ {tcal + 21n} 0 {tcal + 22n} 0 {tcal + 23n} 0 {tcal + 24n} 0 {tcal + 25n} 0
+ {tcal + 26n} 0 {tcal + 27n} 0 {tcal + 28n} 0 {tcal + 29n} 0
+ {tfirst} 0
+ {tfirst + 11n} 0 {tfirst + 12n} 0 {tfirst + 13n} 0 {tfirst + 14n} 0 {tfirst + 15n} 0
+ {tfirst + 16n} 0 {tfirst + 17n} 0 {tfirst + 18n} 0 {tfirst + 19n} 0 {tfirst + 20n} 0
+ {tfirst + 21n} 0 {tfirst + 22n} 0 {tfirst + 23n} 0 {tfirst + 24n} 0 {tfirst + 25n} 0
+ {tfirst + 26n} 0 {tfirst + 27n} 0 {tfirst + 28n} 0 {tfirst + 29n} 0
+ {tfirst + tclk} 0) r={tfirst}
RSTEP tstep 0 1meg
