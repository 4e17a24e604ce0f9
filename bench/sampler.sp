lorsig sampler: sampler1 switches, transferred charge and integrator1 steps
* ----------------------------------------------------------------------------
* sampler.sp    sampler1 settling, charge and integrator1 steps
* ----------------------------------------------------------------------------

.include spice/integrator1.spice

.param period = 3.876u
.param half   = 1.938u
.param edge   = 5n
.param gap    = 20n
.param lag    = 5n

* the common-mode feedback of ota1 converges only slowly while reset holds its outputs,
* so the measured cycles start late
.param first  = 12
.csparam first = {first}
.csparam stop = {(first+6)*period+half}
.csparam reference = {vref}

* charge and settling are read to 0.01%, below what the default tolerances resolve
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vref   refsrc 0  {vref}
Rref   refsrc vref  1k

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* P1 and P2 are gap apart, and P1D and P2D fall lag later than P1 and P2
Vp1    p1src   0  pulse(0 {vdd} {gap} {edge} {edge} {half-gap-edge} {period})
Vp1b   p1bsrc  0  pulse({vdd} 0 {gap} {edge} {edge} {half-gap-edge} {period})
Vp1d   p1dsrc  0  pulse(0 {vdd} {gap} {edge} {edge} {half-gap-edge+lag} {period})
Vp1db  p1dbsrc 0  pulse({vdd} 0 {gap} {edge} {edge} {half-gap-edge+lag} {period})
Vp2    p2src   0  pulse(0 {vdd} {half+gap} {edge} {edge} {half-gap-edge} {period})
Vp2b   p2bsrc  0  pulse({vdd} 0 {half+gap} {edge} {edge} {half-gap-edge} {period})
Vp2d   p2dsrc  0  pulse(0 {vdd} {half+gap} {edge} {edge} {half-gap-edge+lag} {period})
Vp2db  p2dbsrc 0  pulse({vdd} 0 {half+gap} {edge} {edge} {half-gap-edge+lag} {period})
Rp1    p1src   p1    1k
Rp1b   p1bsrc  p1b   1k
Rp1d   p1dsrc  p1d   1k
Rp1db  p1dbsrc p1db  1k
Rp2    p2src   p2    1k
Rp2b   p2bsrc  p2b   1k
Rp2d   p2dsrc  p2d   1k
Rp2db  p2dbsrc p2db  1k

* reset until cycle first, released in the non-overlap after P2 falls
Vrst   rstsrc  0  pwl(0 {vdd} {first*period+10n} {vdd} {first*period+15n} 0)
Vrstb  rstbsrc 0  pwl(0 0 {first*period+10n} 0 {first*period+15n} {vdd})
Rrst   rstsrc  rst   1k
Rrstb  rstbsrc rstb  1k

* ----------------------------------------------------------------------------
* Decisions and input
* ----------------------------------------------------------------------------

* BIT from cycle first on: 0 1 1 0 1 0, changed 5 ns after P1 rises
.param tb1 = {(first+1)*period+25n}
.param tb3 = {(first+3)*period+25n}
.param tb4 = {(first+4)*period+25n}
.param tb5 = {(first+5)*period+25n}
Vbit   bitsrc  0  pwl(0 0
+                     {tb1} 0  {tb1+edge} {vdd}  {tb3} {vdd}  {tb3+edge} 0
+                     {tb4} 0  {tb4+edge} {vdd}  {tb5} {vdd}  {tb5+edge} 0)
Vbitb  bitbsrc 0  pwl(0 {vdd}
+                     {tb1} {vdd}  {tb1+edge} 0  {tb3} 0  {tb3+edge} {vdd}
+                     {tb4} {vdd}  {tb4+edge} 0  {tb5} 0  {tb5+edge} {vdd})
Rbit   bitsrc  bit   1k
Rbitb  bitbsrc bitb  1k

* u from cycle first on: +0.68 -0.68 +0.68 -0.68 0 0, changed in the middle of P2
.param tu0 = {first*period-half/2}
.param tu1 = {tu0+period}
.param tu2 = {tu0+2*period}
.param tu3 = {tu0+3*period}
.param tu4 = {tu0+4*period}
Vinp   inpsrc  0  pwl(0 0.9
+                     {tu0} 0.9   {tu0+edge} 1.24  {tu1} 1.24  {tu1+edge} 0.56
+                     {tu2} 0.56  {tu2+edge} 1.24  {tu3} 1.24  {tu3+edge} 0.56
+                     {tu4} 0.56  {tu4+edge} 0.9)
Vinn   innsrc  0  pwl(0 0.9
+                     {tu0} 0.9   {tu0+edge} 0.56  {tu1} 0.56  {tu1+edge} 1.24
+                     {tu2} 1.24  {tu2+edge} 0.56  {tu3} 0.56  {tu3+edge} 1.24
+                     {tu4} 1.24  {tu4+edge} 0.9)
Rinp   inpsrc  inp   1k
Rinn   innsrc  inn   1k

* ----------------------------------------------------------------------------
* Sampler with its virtual ground held
* ----------------------------------------------------------------------------

Xdut   vdd 0 inp inn vref sump sumn outp outn bit bitb p1 p1b p1d p1db p2 p2b p2d p2db
+      rst rstb  sampler1

* the summing nodes and outputs sit on 0.9 V through 50 Ohm in place of the OTA
Vhp    holdp   0  0.9
Vhn    holdn   0  0.9
Rhp    sump    holdp  50
Rhn    sumn    holdn  50
Vop    outhp   0  0.9
Von    outhn   0  0.9
Rop    outp    outhp  50
Ron    outn    outhn  50

* one Cs1 unit alone gives the capacitance that the charge is held against
Vcref  cref    0  dc 0 ac 1
Xcref  cref    0  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21

* ----------------------------------------------------------------------------
* Integrator with a constant input, loaded by sampler2
* ----------------------------------------------------------------------------

* u = +0.3 V, and the BIT pattern above keeps x1' between 0 and 0.45 V
Vintp  iinpsrc 0  1.05
Vintn  iinnsrc 0  0.75
Riinp  iinpsrc iinp  1k
Riinn  iinnsrc iinn  1k

Rip1   p1src   ip1   1k
Rip1b  p1bsrc  ip1b  1k
Rip1d  p1dsrc  ip1d  1k
Rip1db p1dbsrc ip1db 1k
Rip2   p2src   ip2   1k
Rip2b  p2bsrc  ip2b  1k
Rip2d  p2dsrc  ip2d  1k
Rip2db p2dbsrc ip2db 1k
Rirst  rstsrc  irst  1k
Rirstb rstbsrc irstb 1k
Ribit  bitsrc  ibit  1k
Ribitb bitbsrc ibitb 1k

Xint   vdd 0 iinp iinn vref x1p x1n ibit ibitb ip1 ip1b ip1d ip1db ip2 ip2b ip2d ip2db
+      irst irstb ibias  integrator1

* reference current, 0.1 uA through 1 GOhm
Ibias  ibias   0  0.1u
Rbias  ibias   0  1g

* next stage with its own summing nodes held
Xnext  vdd 0 x1p x1n vref s2p s2n o2p o2n ibit ibitb ip1 ip1b ip1d ip1db ip2 ip2b ip2d ip2db
+      irst irstb  sampler2
Vh2p   hold2p  0  0.9
Vh2n   hold2n  0  0.9
Rh2p   s2p     hold2p  50
Rh2n   s2n     hold2n  50
Vo2p   outh2p  0  0.9
Vo2n   outh2n  0  0.9
Ro2p   o2p     outh2p  50
Ro2n   o2n     outh2n  50

.control
set num_threads=1

ac lin 1 1meg 1meg
let csunit = mag(i(vcref))/(2*pi*1e6)

save i(vhp) i(vhn) v(xdut.topa) v(xdut.bota) v(xdut.topb) v(xdut.botb) v(x1p) v(x1n)
tran 1n $&stop
let x1 = v(x1p)-v(x1n)
let vcd = (v(xdut.topa)-v(xdut.bota))-(v(xdut.topb)-v(xdut.botb))
let cs = ac1.csunit
let period = 3.876e-6
let half = 1.938e-6

* ----------------------------------------------------------------------------
* Charge per cycle
* ----------------------------------------------------------------------------

* each window runs from one non-overlap to the next and so holds one P2 turn-off
compose ulist values 0.68 (-0.68) 0.68 (-0.68) 0 0
compose vlist values (-1) 1 1 (-1) 1 (-1)
let k = first
while k le first+5
  let tstart = k*period + 12n
  let tstop = tstart + period
  unlet qp
  unlet qn
  meas tran qp integ i(vhp) from=$&tstart to=$&tstop
  meas tran qn integ i(vhn) from=$&tstart to=$&tstop
  let ideal = cs*(ulist[k-first] - vlist[k-first]*reference)
  let charge_error_pct = ((qp - qn)/ideal - 1)*100
  print charge_error_pct
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Settling time constants
* ----------------------------------------------------------------------------

* tau from the 80% and 20% residuals of the differential Cs1 voltage, for the four
* full-size steps: P1 of the first and fourth measured cycles (inputs at 0.56 and
* 1.24 V), P2 of the first and second (both DAC levels on each side)
let tbegin = first*period + vector(4)*0
let tbegin[1] = (first+3)*period
let tbegin[2] = first*period + half
let tbegin[3] = (first+1)*period + half
let tau_ns = 0
let j = 0
while j lt 4
  let t0 = tbegin[j]
  let t1 = t0 + half - 10n
  unlet vfirst
  unlet vlast
  unlet t80
  unlet t20
  meas tran vfirst find vcd at=$&t0
  meas tran vlast find vcd at=$&t1
  let v80 = vlast + 0.8*(vfirst - vlast)
  let v20 = vlast + 0.2*(vfirst - vlast)
  meas tran t80 when vcd=$&v80 cross=1 td=$&t0
  meas tran t20 when vcd=$&v20 cross=1 td=$&t0
  let tau = (t20 - t80)/ln(4)*1e9
  if tau gt tau_ns
    let tau_ns = tau
  end
  let j = j + 1
end
print tau_ns

* ----------------------------------------------------------------------------
* Integrator steps
* ----------------------------------------------------------------------------

* x1' is read at the end of each P1, as sampler2 samples it
let k = first
while k le first+5
  let tnow = k*period + half - 10n
  let tnext = tnow + period
  unlet xbefore
  unlet xafter
  meas tran xbefore find x1 at=$&tnow
  meas tran xafter find x1 at=$&tnext
  let ideal = 0.25*(0.3 - vlist[k-first]*reference)
  let step_error_pct = ((xafter - xbefore)/ideal - 1)*100
  print step_error_pct
  let k = k + 1
end
.endc

.end
