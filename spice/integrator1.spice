* ----------------------------------------------------------------------------
* integrator1.spice    first integrator, sampler1 around ota1
* ----------------------------------------------------------------------------

.subckt integrator1 VDD VSS INP INN VREF OUTP OUTN BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RST RSTB IBIAS

xsampler VDD VSS INP INN VREF sump sumn OUTP OUTN BIT BITB P1 P1B P1D P1DB P2 P2B P2D P2DB
+        RST RSTB sampler1
xota     VDD VSS sump sumn OUTP OUTN VREF IBIAS P1 P1B P2 P2B RST RSTB ota1

.ends integrator1
