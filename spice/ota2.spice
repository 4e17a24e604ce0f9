* ----------------------------------------------------------------------------
* ota2.spice    second integrator two-stage fully differential OTA
* ----------------------------------------------------------------------------

.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IBIAS P1 P1B P2 P2B RST RSTB

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------

* reference diode, 0.1 uA from the bias cell, LVT for headroom at 1.46 V
xmref   IBIAS IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcopy  vbn   IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS unit of every sink, 0.1 uA
xmunit  vbn   vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, 3 units for 0.3 uA
xmtail1 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail2 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail3 tail  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short pair, gm stays below half the follower's
xminp   d1p   INP   tail  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminn   d1n   INN   tail  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled diode loads: low impedance for common mode only
xmldpp  d1p   d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmldpn  d1p   d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmldnn  d1n   d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmldnp  d1n   d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* L=0.5 keeps the gate small against Cc, about 0.55 uA
xmoutp  OUTP  d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmoutn  OUTN  d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sinks, set by the common-mode feedback
xmsnkp1 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp2 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp3 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp4 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp5 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp6 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp7 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkp8 OUTP  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn1 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn2 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn3 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn4 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn5 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn6 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn7 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnkn8 OUTN  cmfb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Buffered Miller compensation
* ----------------------------------------------------------------------------

* native follower keeps Vgs near zero at the 0.525 V output
xmfolp  VDD   OUTP  folp  VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfoln  VDD   OUTN  foln  VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* idle sink, 3 units for 0.3 uA, alone sets the phase margin
xmidlp1 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlp2 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidlp3 folp  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln1 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln2 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmidln3 foln  vbn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF for 2.5 MHz with gm near 3 uS
xccp    folp  d1p   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccn    foln  d1n   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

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

xsw1a   rbp   VCM   P1 P1B VDD VSS ota2_gate
xsw1b   rtp   vrep  P1 P1B VDD VSS ota2_gate
xsw1c   rbn   VCM   P1 P1B VDD VSS ota2_gate
xsw1d   rtn   vrep  P1 P1B VDD VSS ota2_gate
xsw2a   rbp   OUTP  P2 P2B VDD VSS ota2_gate
xsw2b   rtp   cmfb  P2 P2B VDD VSS ota2_gate
xsw2c   rbn   OUTN  P2 P2B VDD VSS ota2_gate
xsw2d   rtn   cmfb  P2 P2B VDD VSS ota2_gate

* Replica of the sink gate voltage at the output stage's own current, the
* reference of the feedback in place of vbn. A narrow PMOS carries far more
* current per um than the 6 um output device. At L=1 the pair carries 0.21
* of one output's current at tt, so the diode is a sink unit widened to
* W=1.67 to carry it at the sinks' gate voltage. With the outputs held at VREF
* in reset, cmfb settles about 1.4 mV off vrep at fast_hot and slow_cold.
xmrepp  vrep  d1p   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrepn  vrep  d1n   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep   vrep  vrep  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.67 l=4 ad=0.48 as=0.48 pd=3.92 ps=3.92

* Preset of the feedback node to vrep through reset, so that each conversion
* starts with the sinks at their settled bias. Smallest gate, since the node
* settles in well under a cycle and its release charge moves the outputs.
xswrst  cmfb  vrep  RST RSTB VDD VSS ota2_gate

* ----------------------------------------------------------------------------
* Wire loads (estimates until drawn)
* ----------------------------------------------------------------------------

cwd1p   d1p   VSS   10f
cwd1n   d1n   VSS   10f
cwoutp  OUTP  VSS   20f
cwoutn  OUTN  VSS   20f
cwfolp  folp  VSS   10f
cwfoln  foln  VSS   10f
cwcmfb  cmfb  VSS   10f
cwvrep  vrep  VSS   5f
cwtail  tail  VSS   5f

.ends ota2

* transmission gate of the common-mode feedback
.subckt ota2_gate A B CK CKB VDD VSS
xmn     A CK  B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp     A CKB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota2_gate
