lorsig powerup: first conversion after a supply ramp

* ----------------------------------------------------------------------------
* powerup.sp    first conversion after a supply ramp, decimator co-simulated
* ----------------------------------------------------------------------------

.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/modulator.spice
.include bench/decimator_cosim.spice

* One ADC a run, because Icarus serves one d_cosim instance a process. The
* powerup make target writes the 1 ms copy of this deck.
.param tclk  = {1 / 258k}
.param tedge = 5n
.param tramp = 1u
.param vin   = 0.3
* hold-off of the decimator in cycles, as in the RTL, two synchronizer cycles,
* two reset cycles and 256 integrating cycles
.param holdoff = 16
.csparam tstop = {0.9 * tramp + (holdoff + 264) * tclk}

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

VCLK  clk_s 0 pulse(0 {vdd} {tclk / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
VIN   vin 0 {vin}

* timepoints across the strobe, as in the bench harness, and across the
* falling CLK edge
* With the default step across the falling edge, BIT changed there in 8 of
* 257 integrating cycles at fast_hot (x2' 170 to 357 mV from zero), as the
* comparator's precharge and its latches were solved in one step of about
* 1 ns. Corners 0.5 ns apart from 1 ns before to 8 ns after that edge keep
* the step short there.
VSTEP tstep 0 pwl(0 0 {tclk / 2} 0
+ {tclk / 2 + 11n} 0 {tclk / 2 + 12n} 0 {tclk / 2 + 13n} 0 {tclk / 2 + 14n} 0 {tclk / 2 + 15n} 0
+ {tclk / 2 + 16n} 0 {tclk / 2 + 17n} 0 {tclk / 2 + 18n} 0 {tclk / 2 + 19n} 0 {tclk / 2 + 20n} 0
+ {tclk / 2 + 21n} 0 {tclk / 2 + 22n} 0 {tclk / 2 + 23n} 0 {tclk / 2 + 24n} 0 {tclk / 2 + 25n} 0
+ {tclk / 2 + 26n} 0 {tclk / 2 + 27n} 0 {tclk / 2 + 28n} 0 {tclk / 2 + 29n} 0
+ {tclk - 1n} 0 {tclk - 0.5n} 0 {tclk} 0 {tclk + 0.5n} 0 {tclk + 1n} 0
+ {tclk + 1.5n} 0 {tclk + 2n} 0 {tclk + 2.5n} 0 {tclk + 3n} 0 {tclk + 3.5n} 0
+ {tclk + 4n} 0 {tclk + 4.5n} 0 {tclk + 5n} 0 {tclk + 5.5n} 0 {tclk + 6n} 0
+ {tclk + 6.5n} 0 {tclk + 7n} 0 {tclk + 7.5n} 0 {tclk + 8n} 0
+ {3 * tclk / 2} 0) r={tclk / 2}
RSTEP tstep 0 1meg

* Supply and reference ramp together from zero. RST_N is released at 90% of
* VDD, as the SoC's power-on reset does, with START held high from then on.
* Icarus sees no edge on an input that starts at its level, so RST_N also
* pulses high for 20 ns once VDD passes 0.95 V, where the input bridge first
* reads a high, and the logic is then held in reset until the release.
VDD    vdd    0 pwl(0 0 {tramp} {vdd})
VREF   vref_s 0 pwl(0 0 {tramp} {vref})
RREF   vref_s vref 1k
VRST   rst_s  0 pwl(0 0 {tramp * 0.95 / vdd} 0 {tramp * 0.95 / vdd + tedge} {vdd}
+      {tramp * 0.95 / vdd + 20n} {vdd} {tramp * 0.95 / vdd + 20n + tedge} 0
+      {0.9 * tramp} 0 {0.9 * tramp + tedge} {vdd})
VSTART start_s 0 pwl(0 0 {0.9 * tramp} 0 {0.9 * tramp + tedge} {vdd})

* SoC drivers on the ramping supply
xclk   clk_s   0 0 vdd vdd clk_d   sky130_fd_sc_hd__buf_1
xrst   rst_s   0 0 vdd vdd rst_d   sky130_fd_sc_hd__buf_1
xstart start_s 0 0 vdd vdd start_d sky130_fd_sc_hd__buf_1
RCLK   clk_d   clk   1k
RRST   rst_d   rst_n 1k
RSTART start_d start 1k

* differential input around VREF, through 1 kOhm a side
EINP   inp_s vref_s vin 0  0.5
EINN   inn_s vref_s vin 0 -0.5
RINP   inp_s inp 1k
RINN   inn_s inn 1k

* ----------------------------------------------------------------------------
* ADC
* ----------------------------------------------------------------------------

XMOD   vdd 0 vref inp inn clk rstint bit modulator
XDEC   clk rst_n start bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 done
+      rstint vdd 0 decimator_rtl image="$ROOT/build/decimator/decimator.vvp"
CBIT   bit    0 10f
CRST   rstint 0 20f
CDONE  done   0 10f

* The latch's difference copied onto 100 pF, so that the step control
* follows the regeneration (bench/strobe_aid.spice); it loads no node.
BLATCH latch_diff 0 V = v(xmod.xquant.outp) - v(xmod.xquant.outm)
CLATCH latch_diff 0 100p

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present, which triples the
* timepoints; the co-simulated logic needs no tighter step than the analog core.
set xtrtol=7
save clk bit rstint done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ xmod.strobe xmod.x2p xmod.x2n xmod.xint1.xota.cmfb xmod.xint2.xota.cmfb
tran 20n $&tstop 0 50n

let word = (v(d0) gt 0.8) + 2 * (v(d1) gt 0.8) + 4 * (v(d2) gt 0.8) + 8 * (v(d3) gt 0.8)
+ + 16 * (v(d4) gt 0.8) + 32 * (v(d5) gt 0.8) + 64 * (v(d6) gt 0.8) + 128 * (v(d7) gt 0.8)
+ + 256 * (v(d8) gt 0.8) + 512 * (v(d9) gt 0.8) + 1024 * (v(d10) gt 0.8) + 2048 * (v(d11) gt 0.8)
+ + 4096 * (v(d12) gt 0.8) + 8192 * (v(d13) gt 0.8) + 16384 * (v(d14) gt 0.8) + 32768 * (v(d15) gt 0.8)
let x2 = v(xmod.x2p) - v(xmod.x2n)
let strobe = v(xmod.strobe)
let cmfb1 = v(xmod.xint1.xota.cmfb)
let cmfb2 = v(xmod.xint2.xota.cmfb)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(bit) v(rstint) v(done) word x2 strobe cmfb1 cmfb2
rusage all
.endc
.end
