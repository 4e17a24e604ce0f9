* ---------------------------------------------------------------------------
* strobe_aid_tt.spice    timepoints across the strobe at tt alone
* ---------------------------------------------------------------------------

* The same flat source as strobe_aid.spice, with corners only from 16 to
* 23 ns after each rising CLK edge. At tt the strobe rises 18.0 to 18.2 ns
* after the edge and regenerates within 4 ns. Eight corners in place of
* nineteen save about 50 timepoints a cycle, so only a bench that runs at tt
* alone may take this file.
.param tfirst = {(holdoff + 0.5) * tclk}
VSTEP tstep 0 pwl(0 0 {tfirst} 0
+ {tfirst + 16n} 0 {tfirst + 17n} 0 {tfirst + 18n} 0 {tfirst + 19n} 0 {tfirst + 20n} 0
+ {tfirst + 21n} 0 {tfirst + 22n} 0 {tfirst + 23n} 0
+ {tfirst + tclk} 0) r={tfirst}
RSTEP tstep 0 1meg
