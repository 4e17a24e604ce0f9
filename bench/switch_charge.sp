lorsig switch_charge: first integrator switch charge at u = 0
* ----------------------------------------------------------------------------
* switch_charge.sp    first integrator charge per cycle at u = 0
* ----------------------------------------------------------------------------

.param per    = 3.876u
.param edge   = 0.5n
.param lag    = 20n

* Cycle k starts at the rising CLK edge at (k + 0.5) per. The integrators
* stay in reset for the 48 cycles ahead of cycle 0 and the two cycles of the
* synchronizer, as after the decimator's hold-off, so that both common-mode
* feedback loops have settled. Cycles 0 to 24 then follow the ideal loop at
* u = 0.
.param hold   = 50
.param early  = 8
.param late   = 24

.csparam per   = {per}
.csparam half  = {vdd/2}
.csparam hold  = {hold}
.csparam early = {early}
.csparam late  = {late}
.csparam tstop = {(hold+late+1)*per + 100n}

* The deck keeps the clock edges, tolerances and step of dc_transfer (0.5 ns,
* the ngspice defaults, trapezoidal, 50 ns at most), because at those
* tolerances the simulator adds a charge of its own to Ch1 in every cycle,
* which the conversions carry too. With 5 ns edges the step read -20 uV at
* slow_cold and -23 uV at tt with reltol 1e-5 and Gear, against -66 and
* -76 uV at the default tolerances. With 0.5 ns edges it reads -18.3, -23.8
* and -44.1 uV at tt, slow_cold and fast_hot (model bench, 24 December 2026).

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vref    vrefs   0  {vref}
rref    vrefs   vref  1k

* ----------------------------------------------------------------------------
* Clock, reset and decisions
* ----------------------------------------------------------------------------

vclk    clks    0  pulse(0 {vdd} {per/2} {edge} {edge} {per/2-edge} {per})
rclk    clks    clk  1k

.param trst = {(hold+0.5)*per + lag}
vrst    rsts    0  pwl(0 {vdd} {trst} {vdd} {trst+edge} 0)
rrst    rsts    rstint  1k

* From x1' = x2' = 0 the ideal loop at u = 0 decides 0 1 1 0 and repeats,
* and BIT changes lag after each rising CLK edge, as the comparator output
* does.
.param tbit = {(hold+1.5)*per + lag}
vbit    bits    0  pulse(0 {vdd} {tbit} {edge} {edge} {2*per-edge} {4*per})
vbitb   bitbs   0  pulse({vdd} 0 {tbit} {edge} {edge} {2*per-edge} {4*per})
rbit    bits    bit   1k
rbitb   bitbs   bitb  1k

* ----------------------------------------------------------------------------
* Input at u = 0
* ----------------------------------------------------------------------------

rinp    vrefs   inp   1k
rinn    vrefs   inn   1k

* ----------------------------------------------------------------------------
* Phases, bias and integrators
* ----------------------------------------------------------------------------

xclock  vdd 0 clk rstint p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb clockgen
xbias   vdd 0 ib1 ib2 bias

xsamp1  vdd 0 inp inn vref sump sumn x1p x1n bit bitb p1 p1b p1d p1db p2 p2b p2d p2db
+       rst rstb sampler1
xota1   vdd 0 sump sumn x1p x1n vref ib1 p1 p1b p2 p2b rst rstb ota1

xsamp2  vdd 0 x1p x1n vref s2p s2n x2p x2n bit bitb p1 p1b p1d p1db p2 p2b p2d p2db
+       rst rstb sampler2
xota2   vdd 0 s2p s2n x2p x2n vref ib2 p1 p1b p2 p2b rst rstb ota2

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
save v(x1p) v(x1n) v(p1)
tran 20n $&tstop 0 50n

let vd = v(x1p) - v(x1n)

* ----------------------------------------------------------------------------
* x1' where Cs2 takes it, 5 ns before P1 falls
* ----------------------------------------------------------------------------

* Cycles 0, early and late all start from x1' = 0 in the ideal loop, and the
* steps between early and late cancel with every share of charge that they
* lose. What x1' gains between them is the charge that the switches put on
* Ch1 in every cycle. Its value in cycle 0 is what the reset left with BIT
* low, which is not the loop's case, so it is printed as a comment.
foreach cycle 0 $&early $&late
  let tfrom = ($&hold + $cycle + 1)*per - per/4
  let p1off = -1
  meas tran p1off when v(p1)=$&half fall=1 td=$&tfrom
  if p1off lt tfrom or p1off gt tfrom + per/4 + 100n
    echo "switch_charge: end of P1 not found in cycle $cycle"
    quit 1
  end
  let tread = p1off - 5n
  let x1 = 1e3
  meas tran x1 find vd at=$&tread
  if abs(x1) gt 10
    echo "switch_charge: x1' not read in cycle $cycle"
    quit 1
  end
  if $cycle eq 0
    let xzero = x1
  end
  if $cycle eq early
    let xfirst = x1
  end
  if $cycle eq late
    let xlast = x1
  end
end

let residue = xzero*1e6
let step = (xlast - xfirst)/(late - early)*1e6
echo "* reset_residue_uv = $&residue"
echo "switch_step_uv = $&step"

rusage all
.endc

.end
