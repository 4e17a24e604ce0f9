* ----------------------------------------------------------------------------
* sampler2.spice    second integrator switched-capacitor network
* ----------------------------------------------------------------------------

.subckt sampler2 VDD VSS INP INN VREF SUMP SUMN OUTP OUTN BIT BITB P1 P1B P1D P1DB
+ P2 P2B P2D P2DB RST RSTB

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* Cs2 and Cd2 of one side share their top plate, so one short and one transfer
* switch a side serve both pairs

* Cs2, two 0.25 pF units per side
XcsA1  topa  bota  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XcsA2  topa  bota  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XcsB1  topb  botb  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XcsB2  topb  botb  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* Cd2, one 0.25 pF unit per side
XcdA   topa  dbota sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XcdB   topb  dbotb sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* Ch2, five 0.25 pF units per side
XchN1  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchN2  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchN3  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchN4  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchN5  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchP1  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchP2  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchP3  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchP4  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
XchP5  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

* VREF decoupling
* 2 pF local to the DAC and Cs2 returns, beside the 10 pF in sampler1
Xdec1  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec2  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec3  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Cs2 bottom plates (P1D input, P2D VREF)
* ----------------------------------------------------------------------------

* low-Vt devices, because at 1.62 V and ss neither standard device conducts well near 0.9 V
XinAn  bota  P1D   INP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XinAp  bota  P1DB  INP   VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XinBn  botb  P1D   INN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XinBp  botb  P1DB  INN   VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrfAn  bota  P2D   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrfAp  bota  P2DB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrfBn  botb  P2D   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrfBp  botb  P2DB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Cd2 bottom plates (P1D VSS, P2D DAC level that BIT selects)
* ----------------------------------------------------------------------------

XgdA   dbota P1D   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XgdB   dbotb P1D   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XdacAn dbota P2D   daca  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XdacAp dbota P2DB  daca  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XdacBn dbotb P2D   dacb  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XdacBp dbotb P2DB  dacb  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* level select
* the select nodes stay driven in P1, so BIT can change at the strobe without disturbing Cd2
XselAn daca  BIT   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XselAp daca  BITB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XselAg daca  BITB  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XselBn dacb  BITB  VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XselBp dacb  BIT   VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XselBg dacb  BIT   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------

* P1 short
XshN   topa  P1    topb  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XshP   topa  P1B   topb  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* P2 transfer
* W=2 keeps the switch pole near 5 ns at ss with 0.75 pF a side
XtrAn  topa  P2    SUMN  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XtrAp  topa  P2B   SUMN  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
XtrBn  topb  P2    SUMP  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XtrBp  topb  P2B   SUMP  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Reset switches (RST)
* ----------------------------------------------------------------------------

* summing-node switches at minimum width, because they act only during the reset cycles
* and carry no current. The output switches hold the OTA against its own offset times
* its gain, and whatever they let through stays on Ch as the first state, so they are wide.
XrsPn  SUMP  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrsPp  SUMP  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrsNn  SUMN  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrsNp  SUMN  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XroPn  OUTP  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58 ps=8.58
XroPp  OUTP  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35  ad=1.16  as=1.16  pd=8.58 ps=8.58
XroNn  OUTN  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58 ps=8.58
XroNp  OUTN  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35  ad=1.16  as=1.16  pd=8.58 ps=8.58
XrtAn  topa  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrtAp  topa  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrtBn  topb  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrtBp  topb  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire and bottom-plate loads (estimates until drawn)
* ----------------------------------------------------------------------------

Cwtopa topa  VSS  4f
Cwtopb topb  VSS  4f
Cwbota bota  VSS  12f
Cwbotb botb  VSS  12f
Cwdbta dbota VSS  6f
Cwdbtb dbotb VSS  6f
Cwdaca daca  VSS  2f
Cwdacb dacb  VSS  2f
Cwsump SUMP  VSS  6f
Cwsumn SUMN  VSS  6f
Cwoutp OUTP  VSS  30f
Cwoutn OUTN  VSS  30f
Cwinp  INP   VSS  4f
Cwinn  INN   VSS  4f
Cwref  VREF  VSS  6f
Cwp1   P1    VSS  3f
Cwp1b  P1B   VSS  3f
Cwp1d  P1D   VSS  3f
Cwp1db P1DB  VSS  3f
Cwp2   P2    VSS  3f
Cwp2b  P2B   VSS  3f
Cwp2d  P2D   VSS  3f
Cwp2db P2DB  VSS  3f
Cwbit  BIT   VSS  3f
Cwbitb BITB  VSS  3f

.ends sampler2
