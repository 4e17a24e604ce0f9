netlist check of the synthesized decimator as transistors, one conversion
* ----------------------------------------------------------------------------
* netlist_check.sp    transistor decimator alone, one whole conversion
* ----------------------------------------------------------------------------

.include $ROOT/build/decimator/decimator.spice

* Edges are counted from edge 0, the last rising edge before the release of
* RST_N. Two synchronizer edges, the hold-off, the idle edge that takes the
* START pulsed in the hold-off and two reset cycles put the first integrating
* edge at holdoff + 5.
.param period  = 3.876u
.param first   = 2u
.param edge    = 5n
.param holdoff = 16
.csparam period  = {period}
.csparam first   = {first}
.csparam holdoff = {holdoff}

* Supplies and stimulus
* BIT repeats 1, 1, 0 and changes 20 ns after each rising edge, as the
* comparator does, so the reset and hold-off cycles see decisions too.
vdd  vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2 - edge} {period})
vrst rst_s 0 pwl(0 0 {first + 1u} 0 {first + 1u + edge} {vdd})
vst  start_s 0 pwl(0 0 {first + 10 * period + 150n} 0 {first + 10 * period + 150n + edge} {vdd}
+                 {first + 11 * period + 150n} {vdd} {first + 11 * period + 150n + edge} 0)
vbit bit_s 0 pulse(0 {vdd} {first + 20n} {edge} {edge} {2 * period - edge} {3 * period})
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rst  start_s start 1k
rbit bit_s bit 1k

* Timing aid
* With only the clock's own corners the steps across each edge were about
* 1 ns, and flip-flops on one clock net took each other's new state in the
* same edge (both synchronizer flops set at the first edge, the hold-off
* counter going 0, 1, 3, 1, 3). Corners 0.5 ns apart from 3 ns before to
* 4.5 ns after every CLK edge keep the steps short there.
vaid0 aid0 0 pulse(0 1 {first - 3n} 0.5n 0.5n 0.5n {period / 2})
vaid1 aid1 0 pulse(0 1 {first - 1.5n} 0.5n 0.5n 0.5n {period / 2})
vaid2 aid2 0 pulse(0 1 {first} 0.5n 0.5n 0.5n {period / 2})
vaid3 aid3 0 pulse(0 1 {first + 1.5n} 0.5n 0.5n 0.5n {period / 2})
vaid4 aid4 0 pulse(0 1 {first + 3n} 0.5n 0.5n 0.5n {period / 2})
raid0 aid0 0 1meg
raid1 aid1 0 1meg
raid2 aid2 0 1meg
raid3 aid3 0 1meg
raid4 aid4 0 1meg

* Across each change of BIT the step had grown to about 1.2 ns, and in one
* such step the master latch of an acc2 flip-flop changed state with its
* clock steady and its input not yet moved (first wrong count, decision 1).
* Corners 1 ns apart from 19 to 27 ns after every rising edge cover BIT's
* 5 ns ramp, as the strobe aid does in the whole conversion.
vaid5 aid5 0 pwl(0 0 {first} 0
+ {first + 19n} 0 {first + 20n} 0 {first + 21n} 0 {first + 22n} 0 {first + 23n} 0 {first + 24n} 0 {first + 25n} 0 {first + 26n} 0 {first + 27n} 0
+ {first + period} 0) r={first}
raid5 aid5 0 1meg

xdec clk rst_n start bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 done rstint
+ vdd 0 decimator

.options klu

.control
set num_threads=1
save clk bit rstint done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ xdec.n_acc2_0 xdec.n_acc2_1 xdec.n_acc2_2 xdec.n_acc2_3 xdec.n_acc2_4 xdec.n_acc2_5
+ xdec.n_acc2_6 xdec.n_acc2_7 xdec.n_acc2_8 xdec.n_acc2_9 xdec.n_acc2_10 xdec.n_acc2_11
+ xdec.n_acc2_12 xdec.n_acc2_13 xdec.n_acc2_14 xdec.n_acc2_15
let integrate_edge = holdoff + 5
let done_edge_expected = integrate_edge + 256
let t_stop = first + (done_edge_expected + 0.75) * period
tran 20n $&t_stop 0 50n

* Edges of RSTINT and DONE
* A measure that fails keeps the value set before it.
let rstint_fall = -1
let done_rise = -1
let done_second = -1
meas tran rstint_fall when v(rstint)=0.9 fall=1
meas tran done_rise when v(done)=0.9 rise=1
meas tran done_second when v(done)=0.9 rise=2
let rstint_edge = floor((rstint_fall - first) / period)
let done_edge = floor((done_rise - first) / period)

* Expected word and accumulator
* Decision k is taken at integrating edge k + 1. BIT is read at the source's
* edge, before the clock tree moves, and acc2 at mid-cycle after it; each
* count is listed, and the first that differs from its running sum is named.
let expected = 0
let unread = 0
let first_wrong = -1
let k = 0
while k lt 256
  let t_sample = first + (integrate_edge + k + 1) * period
  let sample = -1
  meas tran sample find v(bit) at=$&t_sample
  if sample lt -0.5
    let unread = unread + 1
  end
  let decision = 0
  if sample gt 0.9
    let decision = 1
    let expected = expected + 257 - k
  end
  let t_read = t_sample + period / 2
  let count = 0
  let weight = 1
  let index = 0
  while index lt 16
    let level = 0
    meas tran level find v(xdec.n_acc2_{$&index}) at=$&t_read
    if level gt 0.9
      let count = count + weight
    end
    let weight = weight * 2
    let index = index + 1
  end
  echo count $&k bit $&decision acc2 $&count expected $&expected
  if count ne expected
    if first_wrong lt 0
      let first_wrong = k
    end
  end
  let k = k + 1
end
print first_wrong

* Word at the end of the run
let last = length(v(done)) - 1
let word = 0
let weight = 1
let index = 0
while index lt 16
  let word = word + weight * (v(d{$&index})[last] gt 0.9)
  let weight = weight * 2
  let index = index + 1
end

let mismatches = unread
if first_wrong ge 0
  let mismatches = mismatches + 1
end
if word ne expected
  let mismatches = mismatches + 1
end
if rstint_edge ne integrate_edge
  let mismatches = mismatches + 1
end
if done_edge ne done_edge_expected
  let mismatches = mismatches + 1
end
if done_second ne -1
  let mismatches = mismatches + 1
end
print word expected rstint_edge done_edge mismatches
let timepoints = length(v(done))
print timepoints
rusage all
.endc
.end
