cosim check of the decimator RTL wrapper
* ----------------------------------------------------------------------------
* cosim_check.sp    one conversion through the d_cosim wrapper
* ----------------------------------------------------------------------------

.include $ROOT/bench/decimator_cosim.spice

* BIT is high for decisions 10 to 100, which gives the word 18382 (0x47CE)
* and sets bits of both bytes. A reversed bus reads 29666. Edge 0 is the
* first rising edge after the release of RST_N. Two synchronizer edges and the
* hold-off pass, START is taken at the next edge, and integration begins two
* edges later, at edge holdoff + 4. Decision k is set 20 ns after integrating
* edge k and taken at the next rising edge.
.param period  = 3.876u
.param first   = 4u
.param edge    = 5n
.param holdoff = 16

* Supplies and stimulus
vdd  vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} {first - edge / 2} {edge} {edge} {period / 2 - edge} {period})
vrst rst_s 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 3u 0 {3u + edge} {vdd})
vst  start_s 0 pwl(0 0 2u 0 {2u + edge} {vdd})
vbit bit_s 0 pwl(0 0
+ {first + (holdoff + 14) * period + 20n} 0 {first + (holdoff + 14) * period + 20n + edge} {vdd}
+ {first + (holdoff + 105) * period + 20n} {vdd} {first + (holdoff + 105) * period + 20n + edge} 0)
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rst  start_s start 1k
rbit bit_s bit 1k

xdut clk rst_n start bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 done rstint
+ vdd 0 decimator_rtl image="$ROOT/build/decimator/decimator.vvp"

* Next-stage loads (estimates)
cd0  d0  0 5f
cd1  d1  0 5f
cd2  d2  0 5f
cd3  d3  0 5f
cd4  d4  0 5f
cd5  d5  0 5f
cd6  d6  0 5f
cd7  d7  0 5f
cd8  d8  0 5f
cd9  d9  0 5f
cd10 d10 0 5f
cd11 d11 0 5f
cd12 d12 0 5f
cd13 d13 0 5f
cd14 d14 0 5f
cd15 d15 0 5f
cdn  done   0 5f
crs  rstint 0 10f

.control
set num_threads=1
save clk rstint done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
tran 10n 1.262m 0 100n

meas tran rstint_fall when v(rstint)=0.9 fall=1
meas tran done_rise when v(done)=0.9 rise=1
let rstint_fall_us = rstint_fall * 1e6
let done_rise_us = done_rise * 1e6
print rstint_fall_us done_rise_us

* Word at the end of the run
let last = length(v(done)) - 1
let word = 0
let weight = 1
let index = 0
while index < 16
  let level = v(d{$&index})[last]
  if level gt 0.9
    let word = word + weight
  end
  let weight = weight * 2
  let index = index + 1
end
let word_error = word - 18382
print word word_error
.endc
.end
