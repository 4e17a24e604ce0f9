netlist check of the synthesized decimator against its RTL
* ----------------------------------------------------------------------------
* netlist_check.sp    synthesized decimator against the RTL, one word
* ----------------------------------------------------------------------------

.include $ROOT/build/decimator/decimator.spice
.include $ROOT/bench/decimator_cosim.spice

* BIT repeats 1, 0, 0 from the first cycle on, so the reset cycles also see
* decisions that must not be counted.
.param period = 3.876u
.param first  = 4u
.param edge   = 5n

* Supplies and stimulus
vdd  vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2 - edge} {period})
vrst rst_s 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 3u 0 {3u + edge} {vdd})
vst  start_s 0 pwl(0 0 2u 0 {2u + edge} {vdd})
vbit bit_s 0 pulse(0 {vdd} {first + 20n} {edge} {edge} {period - edge} {3 * period})
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rst  start_s start 1k
rbit bit_s bit 1k

xgates clk rst_n start bit g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 gdone grstint
+ vdd 0 decimator
xrtl clk rst_n start bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 rdone rrstint
+ vdd 0 decimator_rtl image="$ROOT/build/decimator/decimator.vvp"

.control
set num_threads=1
save gdone rdone grstint rrstint g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
tran 100n 1.26m 0 1u

* A measure that fails keeps these unequal values and counts as a mismatch
let gates_rstint_fall = -1
let rtl_rstint_fall = -2
let gates_done_rise = -1
let rtl_done_rise = -2
meas tran gates_rstint_fall when v(grstint)=0.9 fall=1
meas tran rtl_rstint_fall when v(rrstint)=0.9 fall=1
meas tran gates_done_rise when v(gdone)=0.9 rise=1
meas tran rtl_done_rise when v(rdone)=0.9 rise=1

* Word of each at the end of the run
let last = length(v(gdone)) - 1
let gates_word = 0
let rtl_word = 0
let mismatches = 0
let weight = 1
let index = 0
while index < 16
  let gate_bit = v(g{$&index})[last] gt 0.9
  let rtl_bit = v(r{$&index})[last] gt 0.9
  let gates_word = gates_word + weight * gate_bit
  let rtl_word = rtl_word + weight * rtl_bit
  if gate_bit ne rtl_bit
    let mismatches = mismatches + 1
  end
  let weight = weight * 2
  let index = index + 1
end
if abs(gates_rstint_fall - rtl_rstint_fall) gt 10n
  let mismatches = mismatches + 1
end
if abs(gates_done_rise - rtl_done_rise) gt 10n
  let mismatches = mismatches + 1
end
print gates_word rtl_word mismatches
let timepoints = length(v(gdone))
print timepoints
rusage totaltime traniter
.endc
.end
