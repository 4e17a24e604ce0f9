lorsig bit timing: comparator decision against the decimator's sampling clock
* ----------------------------------------------------------------------------
* bit_timing.sp    BIT setup and hold at the decimator's registers
* ----------------------------------------------------------------------------

.param period = 3.876u
.param edge   = 5n
.param vdiff  = 5m
.csparam period = {period}

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vref  vref  0 {vref}

* SoC clock: the bench source with 5 ns edges through 1 kOhm into a kit
* clock buffer, which hands CLK its own edges. First rising edge at half a
* period.
vclk  clk_s 0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
rclk  clk_s clk_in 1k
xclk  clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
cclk  clk   0 20f

* Timepoints across the edges and the strobe
* ngspice otherwise crosses a clock edge in one step of about 1 ns, in which
* the clock tree, the comparator's precharge and BIT all move, or steps over
* the comparator's regeneration and settles on the wrong side. Corners 0.5 ns
* apart from 1 ns before to 6 ns after each CLK edge, and 1 ns apart from 8 to
* 34 ns after each rising edge, where the strobe rises at every corner, keep
* the steps short there.
vaid  aid 0 pwl(0 0 {period / 2 - 2n} 0
+ {period / 2 - 1n} 0 {period / 2 - 0.5n} 0 {period / 2} 0 {period / 2 + 0.5n} 0 {period / 2 + 1n} 0
+ {period / 2 + 1.5n} 0 {period / 2 + 2n} 0 {period / 2 + 2.5n} 0 {period / 2 + 3n} 0 {period / 2 + 3.5n} 0
+ {period / 2 + 4n} 0 {period / 2 + 4.5n} 0 {period / 2 + 5n} 0 {period / 2 + 5.5n} 0 {period / 2 + 6n} 0
+ {period / 2 + 8n} 0 {period / 2 + 9n} 0 {period / 2 + 10n} 0 {period / 2 + 11n} 0 {period / 2 + 12n} 0
+ {period / 2 + 13n} 0 {period / 2 + 14n} 0 {period / 2 + 15n} 0 {period / 2 + 16n} 0 {period / 2 + 17n} 0
+ {period / 2 + 18n} 0 {period / 2 + 19n} 0 {period / 2 + 20n} 0 {period / 2 + 21n} 0 {period / 2 + 22n} 0
+ {period / 2 + 23n} 0 {period / 2 + 24n} 0 {period / 2 + 25n} 0 {period / 2 + 26n} 0 {period / 2 + 27n} 0
+ {period / 2 + 28n} 0 {period / 2 + 29n} 0 {period / 2 + 30n} 0 {period / 2 + 31n} 0 {period / 2 + 32n} 0
+ {period / 2 + 33n} 0 {period / 2 + 34n} 0 {period - 1n} 0 {period - 0.5n} 0 {period} 0
+ {period + 0.5n} 0 {period + 1n} 0 {period + 1.5n} 0 {period + 2n} 0 {period + 2.5n} 0
+ {period + 3n} 0 {period + 3.5n} 0 {period + 4n} 0 {period + 4.5n} 0 {period + 5n} 0
+ {period + 5.5n} 0 {period + 6n} 0
+ {3 * period / 2 - 2n} 0) r={period / 2 - 2n}
raid  aid 0 1meg

* Comparator input of +5 mV for one cycle and -5 mV for two, changed in the
* middle of P2, so BIT changes after one cycle and after two in turn.
vd    vd 0 pulse({-vdiff} {vdiff} {period / 4} {edge} {edge} {period} {3 * period})
einp  inp vref vd 0  0.5
einn  inn vref vd 0 -0.5

* ----------------------------------------------------------------------------
* Comparator, phases and decimator
* ----------------------------------------------------------------------------

* The decimator's clock path and the registers that take BIT, as the build
* writes them from the synthesized netlist. The integrators are held reset.
xclock vdd 0 clk vdd p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb clockgen
xquant vdd 0 inp inn strobe bit bitb comparator
xdec   clk bit bit_clock vdd 0 decimator_sampling

* The latch's difference copied onto 100 pF, so that the step control
* follows the regeneration (bench/strobe_aid.spice); it loads no node.
BLATCH latch_diff 0 V = v(xquant.outp) - v(xquant.outm)
CLATCH latch_diff 0 100p

* Next-stage loads (estimates)
* Switch gates and wiring of both samplers on the phases, BIT and BITB, and
* the reset switches on RST and RSTB.
cp1   p1    0 100f
cp1b  p1b   0 100f
cp1d  p1d   0 100f
cp1db p1db  0 100f
cp2   p2    0 100f
cp2b  p2b   0 100f
cp2d  p2d   0 100f
cp2db p2db  0 100f
crst  rst   0 50f
crstb rstb  0 50f
cbit  bit   0 50f
cbitb bitb  0 50f

.control
set num_threads=1
save vdd clk bit strobe bit_clock
tran 1n 29.458u 0 20n

* Sampling edges
* Rising edges 3 to 7 of the registers' clock pin, so that the comparator has
* made two decisions before the first. For each, the last change of BIT is
* found by stepping through its crossings from three periods earlier, where
* the input pattern always holds one, and the next change is the first
* crossing after the edge. The STROBE edges around it are found the same way
* from one period earlier. A measure started inside a step finds a crossing
* earlier in that step, so each search restarts 1 ns past the last crossing,
* which the edge corners keep several steps long.
let half = v(vdd)[0] / 2
let bit_setup_ns = 1e9
let bit_hold_ns = 1e9
let strobe_clearance_ns = 1e9
let edge_index = 3
while edge_index le 7
  meas tran sampled when v(bit_clock)=$&half rise=$&edge_index

  * Changes of BIT
  let after = sampled - 3 * period
  if after lt 0
    let after = 0
  end
  let last = after
  let steps = 0
  let searching = 1
  while searching
    meas tran change when v(bit)=$&half cross=1 td=$&after
    if change lt sampled
      let last = change
      let after = change + 1n
    else
      let searching = 0
    end
    let steps = steps + 1
    if steps ge 20
      let searching = 0
    end
  end
  let setup_ns = (sampled - last) * 1e9
  let hold_ns = (change - sampled) * 1e9

  * Edges of STROBE
  let after = sampled - period
  let last = after
  let steps = 0
  let searching = 1
  while searching
    meas tran strobe_edge when v(strobe)=$&half cross=1 td=$&after
    if strobe_edge lt sampled
      let last = strobe_edge
      let after = strobe_edge + 1n
    else
      let searching = 0
    end
    let steps = steps + 1
    if steps ge 20
      let searching = 0
    end
  end
  let clearance_ns = (sampled - last) * 1e9
  if (strobe_edge - sampled) * 1e9 lt clearance_ns
    let clearance_ns = (strobe_edge - sampled) * 1e9
  end

  echo edge $&edge_index setup $&setup_ns ns hold $&hold_ns ns strobe $&clearance_ns ns
  if setup_ns lt bit_setup_ns
    let bit_setup_ns = setup_ns
  end
  if hold_ns lt bit_hold_ns
    let bit_hold_ns = hold_ns
  end
  if clearance_ns lt strobe_clearance_ns
    let strobe_clearance_ns = clearance_ns
  end
  let edge_index = edge_index + 1
end
print bit_setup_ns bit_hold_ns strobe_clearance_ns
rusage all
.endc
.end
