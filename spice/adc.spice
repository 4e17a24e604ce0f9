* ----------------------------------------------------------------------------
* adc.spice    lorsig ADC: modulator and decimator
* ----------------------------------------------------------------------------

.subckt adc VDD VSS VREF INP INN CLK START RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 D15 DONE

xmod    VDD VSS VREF INP INN CLK rstint bit modulator
xdec    CLK RST_N START bit D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE
+       rstint VDD VSS decimator

cwbit   bit    VSS  10f
cwrst   rstint VSS  20f

.ends adc
