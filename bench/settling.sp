lorsig settling: first integrator settling in its own loop
* ----------------------------------------------------------------------------
* settling.sp    first integrator settling to 0.02 %
* ----------------------------------------------------------------------------

.param per    = 3.876u
.param edge   = 5n
.param qedge  = 15n
.param lag    = 20n
.param qlag   = 40n

* Cycle k starts at the rising CLK edge at (k + 0.5) per. Cycles 0 and 1
* reset, 2 to 9 let the common-mode feedback settle, 10 to 13 hold the cases.
.param pre    = 10
.param step1  = 11
.param trim   = 12
.param step2  = 13

.csparam per   = {per}
.csparam lag   = {lag}
.csparam qlag  = {qlag}
.csparam half  = {vdd/2}
.csparam pre   = {pre}
.csparam step1 = {step1}
.csparam step2 = {step2}
.csparam tstop = {(step2+1.5)*per + 100n}

* 160 uV on 0.8 V needs tight tolerances
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* one source a block, so that each current can be read
vdd1    vdd1    0  {vdd}
vdd2    vdd2    0  {vdd}
vddb    vddb    0  {vdd}
vddc    vddc    0  {vdd}
vdds    vdds    0  {vdd}
vref    vrefs   0  {vref}
rref    vrefs   vref  1k

* ----------------------------------------------------------------------------
* Clock, reset and decisions
* ----------------------------------------------------------------------------

vclk    clks    0  pulse(0 {vdd} {per/2} {edge} {edge} {per/2-edge} {per})
rclk    clks    clk  1k

.param trst = {2.5*per + lag}
vrst    rsts    0  pwl(0 {vdd} {trst} {vdd} {trst+edge} 0)
rrst    rsts    rstint  1k

* BIT changes lag after each rising CLK edge, as the comparator output does.
* Cycles 2 to 9 follow the ideal loop at u = 0 (0 1 1 0 0 1 1 0), which
* brings x1' and x2' back to zero, and cycles 10 to 13 take 0 1 1 0.
.param tb3 = {3.5*per + lag}
.param tb5 = {5.5*per + lag}
.param tb7 = {7.5*per + lag}
.param tb9 = {9.5*per + lag}
.param tbs = {(step1+0.5)*per + lag}
.param tbw = {(step2+0.5)*per + lag}
vbit    bits    0  pwl(0 0
+                      {tb3} 0      {tb3+edge} {vdd}  {tb5} {vdd}  {tb5+edge} 0
+                      {tb7} 0      {tb7+edge} {vdd}  {tb9} {vdd}  {tb9+edge} 0
+                      {tbs} 0      {tbs+edge} {vdd}  {tbw} {vdd}  {tbw+edge} 0)
vbitb   bitbs   0  pwl(0 {vdd}
+                      {tb3} {vdd}  {tb3+edge} 0      {tb5} 0      {tb5+edge} {vdd}
+                      {tb7} {vdd}  {tb7+edge} 0      {tb9} 0      {tb9+edge} {vdd}
+                      {tbs} {vdd}  {tbs+edge} 0      {tbw} 0      {tbw+edge} {vdd})
rbit    bits    bit   1k
rbitb   bitbs   bitb  1k

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* u = 0 up to cycle 9. In the two cycles of case 1, u = v VREF, so that Cs1
* carries no differential charge. Then u = +0.675 V, which with BIT = 1
* trims x1' by -0.056 V and with BIT = 0 gives the worst packet of +0.394 V.
* u changes with BIT, early in P1 and far from every measured P2.
.param tup = {(pre+0.5)*per + lag}
.param tut = {(trim+0.5)*per + lag}
vinp    inps    0  pwl(0 0.9
+                      {tup} 0.9    {tup+edge} 0.45   {tbs} 0.45   {tbs+edge} 1.35
+                      {tut} 1.35   {tut+edge} 1.2375)
vinn    inns    0  pwl(0 0.9
+                      {tup} 0.9    {tup+edge} 1.35   {tbs} 1.35   {tbs+edge} 0.45
+                      {tut} 0.45   {tut+edge} 0.5625)
rinp    inps    inp   1k
rinn    inns    inn   1k

* ----------------------------------------------------------------------------
* Case 1 charge
* ----------------------------------------------------------------------------

* 0.5 pF a side, stepped by 1.6 V at the pre-step and 3.2 V at the step,
* moves 0.8 and 1.6 pC, that is 0.2 and 0.4 V on each 4 pF Ch1, so x1'
* goes from -0.4 to +0.4 V. The extra 0.5 pF lowers the P2 feedback factor
* from about 0.77 to 0.70 and the loop bandwidth with it.
* The charge edges start qlag after the falling CLK edge, once P2 has closed
* at every corner (it closes 17 to 30 ns after the edge). An edge that led P2
* met only Ch1 and the light output, so the summing nodes ran past both rails
* and the junctions took up to 2% of the charge. The time still counts from
* the start of P2.
* The drawn array carries about 43 fF of plate wiring beside each 1 pF unit,
* which the schematic lacks, so the extracted step reads 5% below the
* schematic's. The 13 fF beside each bench capacitor sets the step about
* 2.5% above 0.8 V on the schematic and as far below on the extraction.
.param tqp = {(pre+1)*per + qlag}
.param tqs = {(step1+1)*per + qlag}
vqp     qps     0  pwl(0 0.9  {tqp} 0.9  {tqp+qedge} -0.7  {tqs} -0.7  {tqs+qedge} 2.5)
vqn     qns     0  pwl(0 0.9  {tqp} 0.9  {tqp+qedge} 2.5   {tqs} 2.5   {tqs+qedge} -0.7)
rqp     qps     qp    1k
rqn     qns     qn    1k
xcqp    sump    qp    sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
xcqn    sumn    qn    sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
cqwp    sump    qp    13f
cqwn    sumn    qn    13f

* ----------------------------------------------------------------------------
* Phases and bias
* ----------------------------------------------------------------------------

xclock  vddc 0 clk rstint p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb clockgen
xbias   vddb 0 ib1 ib2 bias

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------

xsamp1  vdds 0 inp inn vref sump sumn x1p x1n bit bitb p1 p1b p1d p1db p2 p2b p2d p2db
+       rst rstb sampler1
xota1   vdd1 0 sump sumn x1p x1n vref ib1 p1 p1b p2 p2b rst rstb ota1

* ----------------------------------------------------------------------------
* Second integrator as the load
* ----------------------------------------------------------------------------

xsamp2  vdds 0 x1p x1n vref s2p s2n x2p x2n bit bitb p1 p1b p1d p1db p2 p2b p2d p2db
+       rst rstb sampler2
xota2   vdd2 0 s2p s2n x2p x2n vref ib2 p1 p1b p2 p2b rst rstb ota2

* ----------------------------------------------------------------------------
* Wire loads between blocks (estimates)
* ----------------------------------------------------------------------------

cwx1p   x1p     0  15f
cwx1n   x1n     0  15f
cwx2p   x2p     0  10f
cwx2n   x2n     0  10f
cwbit   bit     0  20f
cwbitb  bitb    0  20f
cwp1    p1      0  40f
cwp1b   p1b     0  40f
cwp1d   p1d     0  40f
cwp1db  p1db    0  40f
cwp2    p2      0  40f
cwp2b   p2b     0  40f
cwp2d   p2d     0  40f
cwp2db  p2db    0  40f
cwrst   rst     0  30f
cwrstb  rstb    0  30f
cwstb   strobe  0  20f
cwib1   ib1     0  10f
cwib2   ib2     0  10f

.control
set num_threads=1
save v(x1p) v(x1n) v(p1) v(p2) i(vdd1) i(vdd2) i(vddb) i(vddc)
tran 1n $&tstop 0 2n

let vd = v(x1p) - v(x1n)

* output waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settling.txt vd
let failed = 0

* ----------------------------------------------------------------------------
* Settling of each case
* ----------------------------------------------------------------------------

* P2B rises one gate ahead of the P2 fall and its PMOS turn-off kicks the
* outputs by several hundred uV before P2 crosses VDD/2. Every phase-end
* value is therefore read 5 ns ahead of that crossing.
foreach cycle $&step1 $&step2
  let tclk = ($cycle + 1)*per
  let tfrom = tclk - per/4
  let p1off = -1
  let p2on = -1
  let p2off = -1
  meas tran p1off when v(p1)=$&half fall=1 td=$&tfrom
  meas tran p2on when v(p2)=$&half rise=1 td=$&tfrom
  if p1off lt tfrom or p1off gt tclk + 100n or p2on lt tclk or p2on gt tclk + 100n
    echo "settling: P1 or P2 edge not found in cycle $cycle"
    let failed = 1
    break
  end
  meas tran p2off when v(p2)=$&half fall=1 td=$&p2on
  if p2off lt p2on + per/4 or p2off gt tclk + per/2 + 100n
    echo "settling: end of P2 not found in cycle $cycle"
    let failed = 1
    break
  end

  * case 1 counts from its bench edge where that leads P2
  let tstart = p2on
  if $cycle eq step1
    let tbench = tclk + qlag
    if tbench lt tstart
      let tstart = tbench
    end
  end

  let tbefore = p1off - 5n
  let tend = p2off - 5n
  let tlate = tend - 300n
  let vbefore = 1e3
  let vend = 1e3
  let vlate = 1e3
  let vcross = 1e3
  meas tran vbefore find vd at=$&tbefore
  meas tran vend find vd at=$&tend
  meas tran vlate find vd at=$&tlate
  meas tran vcross find vd at=$&p2off
  if abs(vbefore) gt 10 or abs(vend) gt 10 or abs(vlate) gt 10 or abs(vcross) gt 10
    echo "settling: output not read in cycle $cycle"
    let failed = 1
    break
  end
  let step = vend - vbefore
  let band = 2e-4*abs(step)

  * expected steps +0.80 V and +0.39 V
  let expected = 0.8
  if $cycle eq step2
    let expected = 0.394
  end
  if abs(step/expected - 1) gt 0.05
    echo "settling: step of $&step V in cycle $cycle, expected $&expected V"
    let failed = 1
    break
  end

  * last time outside the band, with everything after tend held inside
  let outside = (abs(vd - vend) - band)*(time lt tend) - band*(time ge tend)
  let tlast = -1
  meas tran tlast when outside=0 cross=last td=$&tstart
  if tlast lt tstart or tlast gt tend
    echo "settling: no band crossing in cycle $cycle"
    let failed = 1
    break
  end

  let settle = (tlast - tstart)/1u
  let drift = (vend - vlate)/0.3*1e6
  let kick = (vcross - vend)*1e6
  echo "settle_us = $&settle"
  echo "step_v = $&step"
  echo "* start_v = $&vbefore"
  echo "* drift_uv_per_us = $&drift"
  echo "* end_kick_uv = $&kick"
end

if failed ne 0
  quit 1
end

* ----------------------------------------------------------------------------
* Block currents
* ----------------------------------------------------------------------------

* averages over cycle 9, idle at the end of its P2
let tcycle = (pre - 0.5)*per
let tnext = (pre + 0.5)*per
let tidle = tnext - 30n
let iota1 = 1
let iota2 = 1
let ibias = 1
let iclock = 1
let iidle = 1
meas tran iota1 avg i(vdd1) from=$&tcycle to=$&tnext
meas tran iota2 avg i(vdd2) from=$&tcycle to=$&tnext
meas tran ibias avg i(vddb) from=$&tcycle to=$&tnext
meas tran iclock avg i(vddc) from=$&tcycle to=$&tnext
meas tran iidle find i(vdd1) at=$&tidle
if iota1 gt 0 or iota2 gt 0 or ibias gt 0 or iclock gt 0 or iidle gt 0
  echo "settling: supply currents not read"
  quit 1
end
let ota1_ua = -iota1*1e6
let ota1_idle_ua = -iidle*1e6
let ota2_ua = -iota2*1e6
let bias_ua = -ibias*1e6
let clockgen_ua = -iclock*1e6
echo "ota1_ua = $&ota1_ua"
echo "ota1_idle_ua = $&ota1_idle_ua"
echo "ota2_ua = $&ota2_ua"
echo "bias_ua = $&bias_ua"
echo "clockgen_ua = $&clockgen_ua"

rusage all
.endc

.end
