* ----------------------------------------------------------------------------
* modulator.spice    second-order incremental loop, analog core
* ----------------------------------------------------------------------------

.subckt modulator VDD VSS VREF INP INN CLK RSTINT BIT

* ----------------------------------------------------------------------------
* Bias and phases
* ----------------------------------------------------------------------------

xbias   VDD VSS ib1 ib2 bias
xclock  VDD VSS CLK RSTINT p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb clockgen

* ----------------------------------------------------------------------------
* Integrators and quantizer
* ----------------------------------------------------------------------------

xint1   VDD VSS INP INN VREF x1p x1n BIT bitb p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib1
+       integrator1
xint2   VDD VSS x1p x1n VREF x2p x2n BIT bitb p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ib2
+       integrator2
xquant  VDD VSS x2p x2n strobe BIT bitb comparator

* ----------------------------------------------------------------------------
* Wire loads between blocks (estimates until drawn)
* ----------------------------------------------------------------------------

cwx1p   x1p    VSS  15f
cwx1n   x1n    VSS  15f
cwx2p   x2p    VSS  10f
cwx2n   x2n    VSS  10f
cwbit   BIT    VSS  20f
cwbitb  bitb   VSS  20f
cwp1    p1     VSS  40f
cwp1b   p1b    VSS  40f
cwp1d   p1d    VSS  40f
cwp1db  p1db   VSS  40f
cwp2    p2     VSS  40f
cwp2b   p2b    VSS  40f
cwp2d   p2d    VSS  40f
cwp2db  p2db   VSS  40f
cwrst   rst    VSS  30f
cwrstb  rstb   VSS  30f
cwib1   ib1    VSS  10f
cwib2   ib2    VSS  10f

.ends modulator
