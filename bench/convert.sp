lorsig convert: one whole conversion, decimator co-simulated

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* The deck of `make convert`, which writes a copy with the VIN line set to its
* input. It runs one whole conversion and the word on D is read at DONE, so no
* other bench's length cuts it short.

.include bench/harness.spice
.include bench/strobe_aid.spice
.include bench/decimator_cosim.spice

.param n1 = {holdoff}
* START falls in the hold-off's last cycles, since RST_N's release passes two
* synchronizer flops first, and starts the conversion at the first idle edge.
* RSTINT falls 4.5 cycles after the hold-off and DONE rises 256 cycles later,
* so the run ends 262 clock periods after the hold-off, 1.5 periods after DONE,
* as the conversion bench does.
.csparam tstop = {(n1 + 262) * tclk}

VSTART start_s 0 pwl(0 0
+ {n1 * tclk} 0 {n1 * tclk + tedge} {vdd} {(n1 + 1) * tclk} {vdd} {(n1 + 1) * tclk + tedge} 0)
RSTART start_s start 1k
VIN   vin 0 0.3

* ----------------------------------------------------------------------------
* ADC
* ----------------------------------------------------------------------------

XMOD  vdd 0 vref inp inn clk rstint bit modulator
XDEC  clk rst_n start bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 done
+     rstint vdd 0 decimator_rtl image="$ROOT/build/decimator/decimator.vvp"
CBIT  bit    0 10f
CRST  rstint 0 20f

* The latch's difference copied onto 100 pF, so that the step control
* follows the regeneration (bench/strobe_aid.spice); it loads no node.
BLATCH latch_diff 0 V = v(xmod.xquant.outp) - v(xmod.xquant.outm)
CLATCH latch_diff 0 100p

* KLU, as in the offset deck
.options klu

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present, which triples the
* timepoints; the co-simulated logic needs no tighter step than the analog core.
set xtrtol=7
save clk bit rstint done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 xmod.strobe
* The strobe aid's window, narrowed to the first strobe's delay
* (bench/strobe_aid.spice): run to just past that strobe, measure it, place
* nine corners from 3 ns before to 5 ns after it in the repeated window, and
* go on.
stop when time > $&tcalend
tran 20n $&tstop 0 50n
meas tran strobe_delay trig v(clk) val=$&vhalf rise=1 targ v(xmod.strobe) val=$&vhalf rise=1
let aid_old = @vstep[pwl]
let aid = vector(62) * 0
let j = 0
repeat 21
  let aid[j] = aid_old[j]
  let j = j + 2
end
repeat 9
  let aid[j] = aid_old[40] + strobe_delay + (j - 48) / 2 * 1n
  let j = j + 2
end
let aid[j] = aid_old[80]
alter @vstep[pwl] = aid
delete all
resume

let word = (v(d0) gt 0.8) + 2 * (v(d1) gt 0.8) + 4 * (v(d2) gt 0.8) + 8 * (v(d3) gt 0.8)
+ + 16 * (v(d4) gt 0.8) + 32 * (v(d5) gt 0.8) + 64 * (v(d6) gt 0.8) + 128 * (v(d7) gt 0.8)
+ + 256 * (v(d8) gt 0.8) + 512 * (v(d9) gt 0.8) + 1024 * (v(d10) gt 0.8) + 2048 * (v(d11) gt 0.8)
+ + 4096 * (v(d12) gt 0.8) + 8192 * (v(d13) gt 0.8) + 16384 * (v(d14) gt 0.8) + 32768 * (v(d15) gt 0.8)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(bit) v(rstint) v(done) word
rusage all
.endc
.end
