* ----------------------------------------------------------------------------
* sampler1.spice    first integrator switched-capacitor network
* ----------------------------------------------------------------------------

.subckt sampler1 VDD VSS INP INN VREF SUMP SUMN OUTP OUTN BIT BITB P1 P1B P1D P1DB
+ P2 P2B P2D P2DB RST RSTB

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

* Cs1, one 1 pF unit per side
* the MIM top plate (c0) of every unit faces the summing-node side, away from the substrate
XcsA   topa  bota  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XcsB   topb  botb  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21

* Ch1, four 1 pF units per side
XchN1  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchN2  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchN3  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchN4  SUMN  OUTP  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchP1  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchP2  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchP3  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
XchP4  SUMP  OUTN  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21

* VREF decoupling
* 10 pF keeps the DAC kick near 30 mV and recovers it in 10 ns through the 1 kOhm source
Xdec1  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec2  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec3  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec4  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec5  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec6  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec7  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec8  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec9  VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec10 VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec11 VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec12 VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec13 VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xdec14 VSS   VREF  VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=10    ad=2.9   as=2.9   pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Input switches (P1D)
* ----------------------------------------------------------------------------

* low-Vt devices, because at 1.62 V and ss neither standard device conducts well near 0.9 V
XinAn  bota  P1D   INP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XinAp  bota  P1DB  INP   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
XinBn  botb  P1D   INN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XinBp  botb  P1DB  INN   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* DAC switches (P2D, then BIT selects the level)
* ----------------------------------------------------------------------------

XdacAn bota  P2D   daca  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XdacAp bota  P2DB  daca  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
XdacBn botb  P2D   dacb  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XdacBp botb  P2DB  dacb  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

* level select
* the select nodes stay driven in P1, so BIT can change at the strobe without disturbing Cs1
XselAn daca  BIT   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XselAp daca  BITB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
XselAg daca  BITB  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XselBn dacb  BITB  VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XselBp dacb  BIT   VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
XselBg dacb  BIT   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------

* P1 short
* the top plates float near 1.35 V in P1, where the PMOS carries the switch
XshN   topa  P1    topb  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XshP   topa  P1B   topb  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

* P2 transfer
* W=4 keeps the switch pole near 5 ns at ss, far above the OTA bandwidth
XtrAn  topa  P2    SUMN  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XtrAp  topa  P2B   SUMN  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58
XtrBn  topb  P2    SUMP  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XtrBp  topb  P2B   SUMP  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58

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
XroPn  OUTP  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58
XroPp  OUTP  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=16.58 ps=16.58
XroNn  OUTN  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58
XroNp  OUTN  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=16.58 ps=16.58
XrtAn  topa  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrtAp  topa  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrtBn  topb  RST   VREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XrtBp  topb  RSTB  VREF  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends sampler1
