clockgen phases, delays and supply current
* ----------------------------------------------------------------------------
* clockgen.sp    non-overlap, bottom-plate delay and supply current
* ----------------------------------------------------------------------------

.param period = 3.876u
.param edge   = 5n

* Supplies and stimulus
vdd  vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
vrst rst_s 0 pwl(0 {vdd} {1.5 * period} {vdd} {1.5 * period + edge} 0)
rclk clk_s clk 1k
rrst rst_s rstint 1k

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
save vdd p1 p1d p2 p2d vdd#branch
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
.endc
.end
