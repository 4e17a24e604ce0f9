* ----------------------------------------------------------------------------
* ota1.spice    first integrator two-stage fully differential OTA
* ----------------------------------------------------------------------------

.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBIAS P1 P1B P2 P2B RST RSTB

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------

* reference diode, 0.13 uA from the bias cell, LVT for headroom at 1.46 V
xmref   IBIAS IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcopy  vbn   IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS unit of every sink
xmunit  vbn   vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, 6 units for 0.8 uA
xmtail1 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail2 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail3 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail4 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail5 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail6 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=8 for gain, moderate inversion keeps gm below half the follower's
xminp   d1p   INP   tail  VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminn   d1n   INN   tail  VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled diode loads: low impedance for common mode only. W 4 L 2
* gives four times the area of W 2 L 1 at the same W/L, for matching.
xmldpp  d1p   d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmldpn  d1p   d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmldnn  d1n   d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmldnp  d1n   d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* L=0.5 keeps the gate small against Cc. The outputs slew down on the sinks
* alone, so W=11 (4.4 uA a side at tt) is set by the extracted settling at
* slow_cold. Beside the L=2 loads an L=0.5 device carries about twice the
* current that its W/L ratio gives.
xmoutp  OUTP  d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmoutn  OUTN  d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
* sinks, short L keeps the feedback node light against the sense capacitors,
* one unit for each 1.1 um of output device
xmsnkp1 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp2 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp3 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp4 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp5 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp6 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp7 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp8 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp9 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp10 OUTP cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn1 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn2 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn3 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn4 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn5 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn6 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn7 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn8 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn9 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn10 OUTN cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Buffered Miller compensation
* ----------------------------------------------------------------------------

* native follower keeps Vgs near zero at the 0.525 V output
xmfolp  VDD   OUTP  folp  VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfoln  VDD   OUTN  foln  VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* idle sink, 4 units for 0.5 uA, alone sets the phase margin
xmidlp1 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlp2 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlp3 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlp4 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln1 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln2 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln3 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln4 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.34 pF for 3 MHz with gm near 6 uS
xccp    folp  d1p   sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xccn    foln  d1n   sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* ----------------------------------------------------------------------------
* Clocked burst bias
* ----------------------------------------------------------------------------

* Each rising phase edge lifts its burst gate by 0.4 VDD, which
* then decays through the resistor. A falling edge only drives the gate below
* VSS, so the idle sinks never lose current.
xchp1   P1    gb1   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv1   gb1   VSS   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrhp1   gb1   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=540
xchp2   P2    gb2   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv2   gb2   VSS   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrhp2   gb2   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=540

* LVT so the burst still turns on at ss and 1.62 V
xmbp1   folp  gb1   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp2   folp  gb2   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn1   foln  gb1   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2   foln  gb2   VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------

* sense capacitors
xcsnp   OUTP  cmfb  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsnn   OUTN  cmfb  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh capacitors, charged to VCM - vrep in P1 and shared in P2
xcrfp   rtp   rbp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcrfn   rtn   rbn   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

xsw1a   rbp   VCM   P1 P1B VDD VSS ota1_gate
xsw1b   rtp   vrep  P1 P1B VDD VSS ota1_gate
xsw1c   rbn   VCM   P1 P1B VDD VSS ota1_gate
xsw1d   rtn   vrep  P1 P1B VDD VSS ota1_gate
xsw2a   rbp   OUTP  P2 P2B VDD VSS ota1_gate
xsw2b   rtp   cmfb  P2 P2B VDD VSS ota1_gate
xsw2c   rbn   OUTN  P2 P2B VDD VSS ota1_gate
xsw2d   rtn   cmfb  P2 P2B VDD VSS ota1_gate

* Replica of the sink gate voltage at the output stage's own current, the
* reference of the feedback in place of vbn. A narrow PMOS carries far more
* current per um than the 11 um output device. At L=1 the pair carries 0.113
* of one output's current at tt, so the diode is one sink unit widened to
* W=1.13 to carry it at the sinks' gate voltage. With the outputs held at VREF
* in reset the share reads 0.103 at fast_hot and 0.125 at slow_cold, which
* leaves cmfb about 4.5 mV off its settled value at those corners.
xmrepp  vrep  d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrepn  vrep  d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep   vrep  vrep  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.13 l=2 ad=0.33 as=0.33 pd=2.84 ps=2.84

* Preset of the feedback node to vrep through reset, so that each conversion
* starts with the sinks at their settled bias. Smallest gate, since the node
* settles in well under a cycle and its release charge moves the outputs.
xswrst  cmfb  vrep  RST RSTB VDD VSS ota1_gate

.ends ota1

* transmission gate of the common-mode feedback
.subckt ota1_gate A B CK CKB VDD VSS
xmn     A CK  B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp     A CKB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota1_gate
