lorsig settling_drawn: drawn first integrator settling with bench phases and bias
* ----------------------------------------------------------------------------
* settling_drawn.sp    drawn first integrator settling to 0.02 %
* ----------------------------------------------------------------------------

.param per    = 3.876u
.param edge   = 5n
.param qedge  = 15n
.param lag    = 20n
.param qlag   = 40n
.param rdrive = 100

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
* Corner table
* ----------------------------------------------------------------------------

* The phase timing and the reference current below were read from the
* clock generator and the bias cell in bench/settling.sp, on the schematics,
* at each sign-off corner. The supply of each sign-off corner selects its
* column, so a crossing that keeps one corner's supply takes that corner's
* timing.
.func pick(slow, typical, fast) {vdd < 1.7 ? slow : (vdd > 1.9 ? fast : typical)}

* reference current that the bias cell sinks from IBIAS
.param ibias = {pick(0.1027, 0.1285, 0.1685)*1u}

* Each phase edge is given by its mid-supply time after the CLK edge that
* starts it (ns) and its 10-90% time (ns). The phases that are high at
* time 0 follow CLK low, the others CLK high.
.param p1_r    = {pick(29.17, 21.12, 16.68)*1n}  p1_rt   = {pick(2.30, 1.34, 1.02)*1n}
.param p1_f    = {pick( 4.49,  3.61,  3.17)*1n}  p1_ft   = {pick(0.76, 0.53, 0.41)*1n}
.param p1b_f   = {pick(28.07, 20.54, 16.25)*1n}  p1b_ft  = {pick(0.34, 0.27, 0.26)*1n}
.param p1b_r   = {pick( 4.22,  3.41,  3.04)*1n}  p1b_rt  = {pick(0.60, 0.38, 0.33)*1n}
.param p1d_r   = {pick(32.88, 23.46, 18.30)*1n}  p1d_rt  = {pick(0.64, 0.41, 0.35)*1n}
.param p1d_f   = {pick( 7.61,  5.66,  4.64)*1n}  p1d_ft  = {pick(0.25, 0.19, 0.16)*1n}
.param p1db_f  = {pick(32.58, 23.30, 18.17)*1n}  p1db_ft = {pick(0.40, 0.29, 0.25)*1n}
.param p1db_r  = {pick( 7.57,  5.64,  4.64)*1n}  p1db_rt = {pick(0.63, 0.43, 0.38)*1n}
.param p2_f    = {pick( 4.08,  3.33,  3.09)*1n}  p2_ft   = {pick(0.78, 0.55, 0.43)*1n}
.param p2_r    = {pick(29.58, 21.40, 16.76)*1n}  p2_rt   = {pick(2.42, 1.40, 1.08)*1n}
.param p2b_r   = {pick( 3.88,  3.17,  3.00)*1n}  p2b_rt  = {pick(0.66, 0.43, 0.36)*1n}
.param p2b_f   = {pick(28.49, 20.83, 16.33)*1n}  p2b_ft  = {pick(0.39, 0.29, 0.28)*1n}
.param p2d_f   = {pick( 7.23,  5.39,  4.57)*1n}  p2d_ft  = {pick(0.25, 0.19, 0.16)*1n}
.param p2d_r   = {pick(33.27, 23.73, 18.37)*1n}  p2d_rt  = {pick(0.64, 0.41, 0.35)*1n}
.param p2db_r  = {pick( 7.19,  5.37,  4.57)*1n}  p2db_rt = {pick(0.63, 0.42, 0.38)*1n}
.param p2db_f  = {pick(32.97, 23.58, 18.25)*1n}  p2db_ft = {pick(0.40, 0.29, 0.25)*1n}

* RST and RSTB after the start of the RSTINT edge
.param rst_f   = {pick( 4.03,  3.39,  3.15)*1n}  rst_ft  = {pick(0.28, 0.24, 0.24)*1n}
.param rstb_r  = {pick( 4.48,  3.78,  3.36)*1n}  rstb_rt = {pick(1.08, 1.00, 0.91)*1n}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd1    vdd1    0  {vdd}
vdds    vdds    0  {vdd}
vddl    vddl    0  {vdd}
vref    vrefs   0  {vref}
rref    vrefs   vref  1k

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* The ramps are 1.25 times the 10-90% times, so that each net sees the
* clock generator's edges. The source resistance is kept small for the same
* reason.
vp1     p1s     0  pulse(0 {vdd} {per/2 + p1_r - 0.625*p1_rt} {1.25*p1_rt} {1.25*p1_ft}
+                        {per/2 + p1_f - p1_r - 0.625*(p1_rt + p1_ft)} {per})
vp1b    p1bs    0  pulse({vdd} 0 {per/2 + p1b_f - 0.625*p1b_ft} {1.25*p1b_ft} {1.25*p1b_rt}
+                        {per/2 + p1b_r - p1b_f - 0.625*(p1b_rt + p1b_ft)} {per})
vp1d    p1ds    0  pulse(0 {vdd} {per/2 + p1d_r - 0.625*p1d_rt} {1.25*p1d_rt} {1.25*p1d_ft}
+                        {per/2 + p1d_f - p1d_r - 0.625*(p1d_rt + p1d_ft)} {per})
vp1db   p1dbs   0  pulse({vdd} 0 {per/2 + p1db_f - 0.625*p1db_ft} {1.25*p1db_ft} {1.25*p1db_rt}
+                        {per/2 + p1db_r - p1db_f - 0.625*(p1db_rt + p1db_ft)} {per})
vp2     p2s     0  pulse({vdd} 0 {per/2 + p2_f - 0.625*p2_ft} {1.25*p2_ft} {1.25*p2_rt}
+                        {per/2 + p2_r - p2_f - 0.625*(p2_rt + p2_ft)} {per})
vp2b    p2bs    0  pulse(0 {vdd} {per/2 + p2b_r - 0.625*p2b_rt} {1.25*p2b_rt} {1.25*p2b_ft}
+                        {per/2 + p2b_f - p2b_r - 0.625*(p2b_rt + p2b_ft)} {per})
vp2d    p2ds    0  pulse({vdd} 0 {per/2 + p2d_f - 0.625*p2d_ft} {1.25*p2d_ft} {1.25*p2d_rt}
+                        {per/2 + p2d_r - p2d_f - 0.625*(p2d_rt + p2d_ft)} {per})
vp2db   p2dbs   0  pulse(0 {vdd} {per/2 + p2db_r - 0.625*p2db_rt} {1.25*p2db_rt} {1.25*p2db_ft}
+                        {per/2 + p2db_f - p2db_r - 0.625*(p2db_rt + p2db_ft)} {per})
rp1     p1s     p1    {rdrive}
rp1b    p1bs    p1b   {rdrive}
rp1d    p1ds    p1d   {rdrive}
rp1db   p1dbs   p1db  {rdrive}
rp2     p2s     p2    {rdrive}
rp2b    p2bs    p2b   {rdrive}
rp2d    p2ds    p2d   {rdrive}
rp2db   p2dbs   p2db  {rdrive}

* ----------------------------------------------------------------------------
* Reset and decisions
* ----------------------------------------------------------------------------

.param trst = {2.5*per + lag}
vrst    rsts    0  pwl(0 {vdd} {trst + rst_f - 0.625*rst_ft} {vdd} {trst + rst_f + 0.625*rst_ft} 0)
vrstb   rstbs   0  pwl(0 0 {trst + rstb_r - 0.625*rstb_rt} 0 {trst + rstb_r + 0.625*rstb_rt} {vdd})
rrst    rsts    rst   {rdrive}
rrstb   rstbs   rstb  {rdrive}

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

* As bench/settling.sp: 0.8 and 1.6 pC a side move x1' from -0.4 to +0.4 V,
* with the edges after P2 has closed and 13 fF of plate wiring beside each
* bench capacitor.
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
* Bias
* ----------------------------------------------------------------------------

iib1    ib1     0  {ibias}

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------

xsamp1  vdds 0 inp inn vref sump sumn x1p x1n bit bitb p1 p1b p1d p1db p2 p2b p2d p2db
+       rst rstb sampler1
xota1   vdd1 0 sump sumn x1p x1n vref ib1 p1 p1b p2 p2b rst rstb ota1

* ----------------------------------------------------------------------------
* Next-stage load
* ----------------------------------------------------------------------------

* Cs2 of sampler2 with its input, VREF, short and transfer gates, as drawn
* in that block. Integrator 2's virtual ground is a bench node at VREF.
xcs2a1  t2a     b2a     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcs2a2  t2a     b2a     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcs2b1  t2b     b2b     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcs2b2  t2b     b2b     sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xin2an  b2a  p1d   x1p   0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xin2ap  b2a  p1db  x1p   vddl  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xin2bn  b2b  p1d   x1n   0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xin2bp  b2b  p1db  x1n   vddl  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrf2an  b2a  p2d   vref  0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrf2ap  b2a  p2db  vref  vddl  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrf2bn  b2b  p2d   vref  0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrf2bp  b2b  p2db  vref  vddl  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsh2n   t2a  p1    t2b   0     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsh2p   t2a  p1b   t2b   vddl  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
xtr2an  t2a  p2    s2n   0     sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xtr2ap  t2a  p2b   s2n   vddl  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
xtr2bn  t2b  p2    s2p   0     sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xtr2bp  t2b  p2b   s2p   vddl  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
vs2     s2s     0  {vref}
rs2p    s2s     s2p   1k
rs2n    s2s     s2n   1k

* ----------------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------------

* between the blocks, as in bench/settling.sp
cwx1p   x1p     0  15f
cwx1n   x1n     0  15f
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
cwib1   ib1     0  10f

* inside sampler2, as in its schematic
cwt2a   t2a     0  4f
cwt2b   t2b     0  4f
cwb2a   b2a     0  12f
cwb2b   b2b     0  12f
cwi2p   x1p     0  4f
cwi2n   x1n     0  4f

.control
set num_threads=1
save v(x1p) v(x1n) v(p1) v(p2) i(vdd1)
tran 1n $&tstop 0 2n

let vd = v(x1p) - v(x1n)
let failed = 0

* ----------------------------------------------------------------------------
* Settling of each case
* ----------------------------------------------------------------------------

* P2B rises ahead of the P2 fall and its PMOS turn-off kicks the outputs by
* several hundred uV before P2 crosses VDD/2. Every phase-end value is
* therefore read 5 ns ahead of that crossing.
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
* ota1 current
* ----------------------------------------------------------------------------

* average over cycle 9, idle at the end of its P2
let tcycle = (pre - 0.5)*per
let tnext = (pre + 0.5)*per
let tidle = tnext - 30n
let iota1 = 1
let iidle = 1
meas tran iota1 avg i(vdd1) from=$&tcycle to=$&tnext
meas tran iidle find i(vdd1) at=$&tidle
if iota1 gt 0 or iidle gt 0
  echo "settling: supply current not read"
  quit 1
end
let ota1_ua = -iota1*1e6
let ota1_idle_ua = -iidle*1e6
echo "ota1_ua = $&ota1_ua"
echo "ota1_idle_ua = $&ota1_idle_ua"

rusage all
.endc

.end
