clockgen phases, delays and supply current
* ----------------------------------------------------------------------------
* clockgen.sp    non-overlap, bottom-plate delay and supply current
* ----------------------------------------------------------------------------

.param period = 3.876u
.param edge   = 5n
.csparam period = {period}

* Supplies and stimulus
vdd  vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
rclk clk_s clk 1k

* RSTINT as the decimator gives it
* Two clkbuf_4 with the clock pins and wiring of its registers, the
* integrating flip-flop and its output inverter, on their own supply so that
* the clock generator's current stays its own. The flip-flop takes the
* release at the rising edge 9/4 periods in and sets RSTINT again at the one
* 37/4 periods in.
vdec  vdec  0 {vdd}
vrun  run_s 0 pwl(0 0 {1.75 * period} 0 {1.75 * period + edge} {vdd}
+                 {8.75 * period} {vdd} {8.75 * period + edge} 0)
xtree0 clk     0 0 vdec vdec tree0  sky130_fd_sc_hd__clkbuf_4
xtree1 tree0   0 0 vdec vdec tree1  sky130_fd_sc_hd__clkbuf_4
ctree  tree1   0 110f
xrun   tree1 run_s vdec 0 0 vdec vdec running sky130_fd_sc_hd__dfrtp_1
xrsti  running 0 0 vdec vdec rstint sky130_fd_sc_hd__clkinv_1
crsti  rstint  0 20f

* Timepoints across the release and the set
* ngspice otherwise crosses the release in steps of 0.5 ns, and the hold, RST
* and RSTB all move within one of them. These flat pulses put a corner every
* 50 ps from 1 to 17 ns after the release edge and 0 to 4 ns after the set edge.
vrel  aid_rel 0 pulse(0 1m {2.25 * period + 1n} 50p 50p 50p 200p 80)
rrel  aid_rel 0 1meg
vset  aid_set 0 pulse(0 1m {9.25 * period} 50p 50p 50p 200p 20)
rset  aid_set 0 1meg

xdut vdd 0 clk rstint p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb clockgen

* Next-stage loads (estimates)
* About 20 transmission-gate gates and their wiring on each phase net,
* the comparator clock input on STROBE and the reset switches on RST.
cp1   p1   0 100f
cp1b  p1b  0 100f
cp1d  p1d  0 100f
cp1db p1db 0 100f
cp2   p2   0 100f
cp2b  p2b  0 100f
cp2d  p2d  0 100f
cp2db p2db 0 100f
cstb  strobe 0 20f
crst  rst  0 50f
crstb rstb 0 50f

.control
set num_threads=1
save vdd p1 p1d p2 p2d p2db rst rstb rstint vdd#branch
tran 0.5n 38.76u

* Fourth cycle, at half the supply
let half = v(vdd)[0] / 2
meas tran p1_fall  when v(p1)=$&half  fall=4
meas tran p2_rise  when v(p2)=$&half  rise=4
meas tran p2_fall  when v(p2)=$&half  fall=4
meas tran p1_rise  when v(p1)=$&half  rise=4
meas tran p1d_fall when v(p1d)=$&half fall=4
meas tran p2d_fall when v(p2d)=$&half fall=4

* Supply current over six whole cycles after the reset input has settled
meas tran i_vdd avg vdd#branch from=11.628u to=34.884u

let nonoverlap_ns = (p2_rise - p1_fall) * 1e9
print nonoverlap_ns
let nonoverlap_ns = (p1_rise - p2_fall) * 1e9
print nonoverlap_ns
let delay_ns = (p1d_fall - p1_fall) * 1e9
print delay_ns
let delay_ns = (p2d_fall - p2_fall) * 1e9
print delay_ns

let i_avg_ua = -i_vdd * 1e6
print i_avg_ua

* Release of the reset after the rising edge 9/4 periods in
* RST must fall and RSTB rise after P2D has fallen and P2DB risen, and both
* must reach their rails before P1 rises, so that no reset switch is left
* half on in the first P1 of the conversion.
let t_edge = 2.25 * period
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran release_p2d_fall  when v(p2d)=$&half  fall=1 td=$&t_edge
meas tran release_p2db_rise when v(p2db)=$&half rise=1 td=$&t_edge
meas tran release_p1_rise   when v(p1)=$&half   rise=1 td=$&t_edge
meas tran release_rst_fall  when v(rst)=$&half  fall=1 td=$&t_edge
meas tran release_rstb_rise when v(rstb)=$&half rise=1 td=$&t_edge
meas tran release_rst_low   when v(rst)=$&low   fall=1 td=$&t_edge
meas tran release_rstb_high when v(rstb)=$&high rise=1 td=$&t_edge

let reset_after_p2d_ns = (release_rst_fall - release_p2d_fall) * 1e9
print reset_after_p2d_ns
let reset_after_p2d_ns = (release_rstb_rise - release_p2d_fall) * 1e9
print reset_after_p2d_ns
let reset_after_p2d_ns = (release_rst_fall - release_p2db_rise) * 1e9
print reset_after_p2d_ns
let reset_after_p2d_ns = (release_rstb_rise - release_p2db_rise) * 1e9
print reset_after_p2d_ns

let reset_before_p1_ns = (release_p1_rise - release_rst_fall) * 1e9
print reset_before_p1_ns
let reset_before_p1_ns = (release_p1_rise - release_rstb_rise) * 1e9
print reset_before_p1_ns
let reset_before_p1_ns = (release_p1_rise - release_rst_low) * 1e9
print reset_before_p1_ns
let reset_before_p1_ns = (release_p1_rise - release_rstb_high) * 1e9
print reset_before_p1_ns

let reset_skew_ns = (release_rstb_rise - release_rst_fall) * 1e9
print reset_skew_ns

* Reset set again after the rising edge 37/4 periods in
let t_set = 9 * period
meas tran set_rstint_rise when v(rstint)=$&half rise=1 td=$&t_set
meas tran set_rst_rise when v(rst)=$&half rise=1 td=$&t_set
meas tran set_rstb_fall when v(rstb)=$&half fall=1 td=$&t_set
let set_last = set_rst_rise
if set_rstb_fall gt set_rst_rise
  let set_last = set_rstb_fall
end
let rst_set_ns = (set_last - set_rstint_rise) * 1e9
print rst_set_ns
rusage all
.endc
.end
