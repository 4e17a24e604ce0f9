* ----------------------------------------------------------------------------
* comparator.spice    StrongARM latch, set-reset latch, phase latch
* ----------------------------------------------------------------------------

.subckt comparator VDD VSS INP INN CLK BIT BITB

* tail
* W=1 keeps the peak current and the charge drawn per decision small
Xtail  tail  CLK   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* input pair
* W=4 L=0.5 for a few mV of offset
Xinp   dp    INP   tail  VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
Xinn   dn    INN   tail  VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58

* cross-coupled inverters
* minimum devices keep the regeneration nodes near 5 fF
Xlatn1 outm  outp  dp    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xlatn2 outp  outm  dn    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xlatp1 outm  outp  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xlatp2 outp  outm  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* precharge
* the input drains are precharged too, so no decision leaves charge for the next one
Xpre1  outm  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xpre2  outp  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xpre3  dp    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xpre4  dn    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6

* output inverters
* both see the same precharged state at every decision, so the latch state never loads
* one regeneration node more than the other
Xbufpm sm    outm  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xbufnm sm    outm  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xbufpp sp    outp  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xbufnp sp    outp  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6

* set-reset latch
* sm rises when INP > INN and sets srq, and both low during precharge hold the state
Xsetp1 setx  sm    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xsetp2 srb   srq   setx  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xsetn1 srb   sm    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xsetn2 srb   srq   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xrstp1 rstx  sp    VDD   VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xrstp2 srq   srb   rstx  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xrstn1 srq   sp    VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xrstn2 srq   srb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* phase latch
* Transparent while CLK is high and opaque through the precharge. A decision
* that resolves after CLK falls would otherwise change BIT in P2, after the
* decimator has counted it, so the DAC and the count would disagree.
Xclkbp clkb  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xclkbn clkb  CLK   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xpasn  hold  CLK   srb   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xpasp  hold  clkb  srb   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xkeepn hold  clkb  BITB  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6
Xkeepp hold  CLK   BITB  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.15  as=0.15  pd=1.6   ps=1.6

* output drivers
* W=2 and 4 drive the sampler switch gates (about 30 fF) in under 1 ns
Xoutp  BIT   hold  VDD   VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xoutn  BIT   hold  VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xoutbp BITB  BIT   VDD   VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xoutbn BITB  BIT   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* wire loads (estimates until drawn)
Cwsrq  srq   VSS  1f
Cwsrb  srb   VSS  1f
Cwhold hold  VSS  0.5f
Cwoutm outm  VSS  1f
Cwoutp outp  VSS  1f
Cwdp   dp    VSS  0.5f
Cwdn   dn    VSS  0.5f
Cwsm   sm    VSS  0.5f
Cwsp   sp    VSS  0.5f
Cwclk  CLK   VSS  2f
Cwbit  BIT   VSS  2f
Cwbitb BITB  VSS  2f

.ends comparator
