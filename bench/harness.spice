* ---------------------------------------------------------------------------
* harness.spice    supplies, clock, reference and input of the ADC benches
* ---------------------------------------------------------------------------

* parents of the leaf cells
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/modulator.spice
.include spice/adc.spice

.param tclk = {1 / 258k}
.param tedge = 5n

* hold-off of the decimator after RST_N, in cycles, as in the RTL
.param holdoff = 16

* supply and reference
VDD   vdd    0  {vdd}
VREF  vref_s 0  {vref}
RREF  vref_s vref 1k

* bench clock, first rising edge at half a period
* Edges of 0.5 ns, as a kit clock buffer drives. With 5 ns edges the
* decimator's clock buffers switched mid-ramp, where ngspice's step had grown
* to 0.5 to 3 ns, and its flip-flops took each other's new state in one step.
* The clock source's corners now start each edge with short steps.
.param tclkedge = 0.5n
VCLK  clk_s  0  pulse(0 {vdd} {tclk / 2} {tclkedge} {tclkedge} {tclk / 2 - tclkedge} {tclk})
RCLK  clk_s  clk 1k

* reset, asserted after time 0 so that the logic sees an edge
VRSTN rst_n_s 0 pwl(0 {vdd} 0.3u {vdd} {0.3u + tedge} 0 1.5u 0 {1.5u + tedge} {vdd})
RRSTN rst_n_s rst_n 1k

* differential input around VREF, through 1 kOhm a side
EINP  inp_s  vref_s vin 0  0.5
EINN  inn_s  vref_s vin 0 -0.5
RINP  inp_s  inp 1k
RINN  inn_s  inn 1k

* host loads on the outputs
CD0  d0  0 10f
CD1  d1  0 10f
CD2  d2  0 10f
CD3  d3  0 10f
CD4  d4  0 10f
CD5  d5  0 10f
CD6  d6  0 10f
CD7  d7  0 10f
CD8  d8  0 10f
CD9  d9  0 10f
CD10 d10 0 10f
CD11 d11 0 10f
CD12 d12 0 10f
CD13 d13 0 10f
CD14 d14 0 10f
CD15 d15 0 10f
CDONE done 0 10f
