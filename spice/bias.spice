* ----------------------------------------------------------------------------
* bias.spice    beta-multiplier reference with start-up
* ----------------------------------------------------------------------------

.subckt bias VDD VSS IB1 IB2

* ----------------------------------------------------------------------------
* Core, 0.2 uA a branch in weak inversion
* ----------------------------------------------------------------------------

* LVT and L=8 so the core runs from 1.46 V with little supply pull
xmp1    vn    vp    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2    vp    vp    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1    vn    vn    VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4 sets n UT ln(K) across the resistor
xmn21   vp    vn    vr    VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn22   vp    vn    vr    VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn23   vp    vn    vr    VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn24   vp    vn    vr    VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 240 kOhm for 0.2 uA
xrb     vr    VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=260

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A weak pull-up holds the kick device on until the core conducts. Three
* L=16 devices in series keep its standing current near 0.1 uA once vn has
* pulled su low.
xmsu1a  su1   VSS   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=16 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsu1b  su2   VSS   su1   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=16 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsu1c  su    VSS   su2   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=16 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsu2   su    vn    VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu3   vp    su    vn    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs, 0.13 uA to ota1 and 0.1 uA to ota2
* ----------------------------------------------------------------------------

* 1.3x so that ota1 still gets 0.1 uA at ss and 0 C, where the core drops 21 %
xmo1    IB1   vn    VSS   VSS sky130_fd_pr__nfet_01v8 w=2.6 l=8 ad=0.75 as=0.75 pd=5.78 ps=5.78
xmo2    IB2   vn    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------------

cwvn    vn    VSS   10f
cwvp    vp    VSS   10f
cwvr    vr    VSS   5f

.ends bias
