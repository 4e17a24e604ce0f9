* startup: bias cell start-up after slow and fast supply ramps
* ----------------------------------------------------------------------------
* startup.sp    bias start-up after 1 us and 1 ms supply ramps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

.param tstart = 10u
vfast   vfs   0     pwl(0 0 {tstart} 0 {tstart+1u} {vdd})
rfast   vfs   vddf  10
vslow   vss1  0     pwl(0 0 {tstart} 0 {tstart+1m} {vdd})
rslow   vss1  vdds  10

* ----------------------------------------------------------------------------
* Bias cells, each IB loaded by an OTA reference diode
* ----------------------------------------------------------------------------

xfast   vddf  0     ibf1  ibf2  bias
xslow   vdds  0     ibs1  ibs2  bias

vmf1    dlf1  ibf1  0
vmf2    dlf2  ibf2  0
vms1    dls1  ibs1  0
vms2    dls2  ibs2  0
xdf1    dlf1  dlf1  vddf  vddf  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdf2    dlf2  dlf2  vddf  vddf  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds1    dls1  dls1  vdds  vdds  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2    dls2  dls2  vdds  vdds  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gear integration: trapezoidal steps leave a few nA of false current in the
* zero-volt probes after the ramp corner.
.option method=gear

.control
set num_threads=1
save v(vddf) v(vdds) i(vmf1) i(vmf2) i(vms1) i(vms2)
tran 20n 1.2m 0 200n uic

* supply at 90 %
let n = length(time) - 1
let v90 = 0.9*v(vddf)[n]
meas tran tnf when v(vddf)=$&v90 rise=1
meas tran tns when v(vdds)=$&v90 rise=1

* last time outside 5 % of the final current
let if1 = i(vmf1)[n]
let if2 = i(vmf2)[n]
let is1 = i(vms1)[n]
let is2 = i(vms2)[n]
let tf1 = vecmax(time*(abs(i(vmf1)/if1 - 1) gt 0.05))
let tf2 = vecmax(time*(abs(i(vmf2)/if2 - 1) gt 0.05))
let ts1 = vecmax(time*(abs(i(vms1)/is1 - 1) gt 0.05))
let ts2 = vecmax(time*(abs(i(vms2)/is2 - 1) gt 0.05))
if tf2 > tf1
  let tf1 = tf2
end
if ts2 > ts1
  let ts1 = ts2
end
* a current already settled when the supply passes 90 % counts as zero
let startf = (tf1 - tnf)/1u
let starts = (ts1 - tns)/1u
if startf < 0
  let startf = 0
end
if starts < 0
  let starts = 0
end
let ib1 = if1*1e6
let ib2 = if2*1e6
echo "start_us = $&startf"
echo "start_us = $&starts"
echo "ib1_ua = $&ib1"
echo "ib2_ua = $&ib2"
.endc

.end
