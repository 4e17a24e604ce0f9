# lorsig: 12-bit incremental sigma-delta ADC on SKY130

lorsig is a 12-bit second-order incremental sigma-delta ADC for the sensor hub of a wearable SoC. It
converts one channel at a time at 1 kS/s from a 258 kHz clock, runs from 1.62 to 1.98 V over 0 to 70 C,
and targets 74 dB SNDR in under 30 uW. Each conversion takes two reset cycles and 256 integrating
cycles. A counting decimator turns the 256 decisions into a 16-bit word and raises DONE. The reference
is 0.9 V through 1 kOhm and also sets the common mode, and full scale is 1.35 V differential.

## Block diagram

```
             VREF (0.9 V through 1 kOhm)
               |
   INP ---+----+----------------+----------------+
   INN ---+  integrator1        |  integrator2   |
          |  sampler1 + ota1 ---+- sampler2 +    |
          |  (Cs1/Ch1 = 0.25)   |  ota2         +-- comparator --+-- BIT
          |        ^            |  (0.4, 0.2)   |   StrongARM    |
          |        |  v = 2 BIT - 1 (DAC)       |   + SR latch   |
          +--------+------------+---------------+                |
                                                                 v
   CLK --> clockgen (P1, P2, P1D, P2D, STROBE, RST) <-- RSTINT -- decimator --> D[15:0], DONE
   bias (beta multiplier) --> IB1 (ota1), IB2 (ota2)         ^
                                                        START, RST_N
```

The loop is a cascade of integrators with feedback, with all coefficients 0.5 and the states scaled by
0.5 and 0.4 to fit the swing at 1.62 V. The word S gives the input as u = VREF (2 S - 33152) / 32640.
Both OTAs use buffered Miller compensation: a source follower drives each Miller capacitor, and its bias
is coupled from the phase clocks through a high-pass RC, so it draws a burst after each edge and then
decays to an idle current that alone keeps the OTA stable.

## Results

Every figure below is a schematic simulation with junction areas and estimated wire loads, run by
`signoff sim signoff/adc.toml BENCH --corner CORNER` on 23 December 2026, unless the text says otherwise. No figure comes from a model or an extracted layout yet. The limits are the
specification's, and signoff/pending lists each row that is not met or not built.

The block rows are given in the following table.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ota1_gain | ota1_loop.gain_db | at least 80 dB | 83.9 | 83.2 | 83.8 |
| ota1_phase_margin | ota1_loop.pm_deg, P1 and P2 | at least 50 deg | 77.5, 66.3 | 76.9, 64.8 | 77.7, 67.8 |
| (recorded) | ota1_loop.pm_swing_deg, top and bottom of the swing | | 66.0, 66.0 | 64.4, 64.4 | 67.6, 67.6 |
| (recorded) | ota1_loop.gbw_mhz, P1 and P2 | | 3.85, 3.29 | 2.94, 2.45 | 5.07, 4.45 |
| ota2_phase_margin | ota2_loop.pm_deg, P1 and P2 | at least 50 deg | 84.2, 58.3 | 83.1, 56.1 | 85.4, 61.2 |
| (recorded) | ota2_loop.pm_swing_deg | | 58.1, 58.1 | 55.7, 55.7 | 61.0, 61.0 |
| settling | settling.settle_us, 0.8 V step and 1.575 V packet | at most 1.5 us | 0.819, 0.645 | 1.045, 1.146 | 0.565, 0.439 |
| bias_startup | startup.start_us, 1 us and 1 ms ramps | at most 20 us | 1.32, 0 | 2.14, 0 | 0.89, 0 |

A start_us of 0 means that the reference current was already within 5% of its final value when the
supply passed 90%. The settling row is specified on the extracted first integrator, which is not drawn
yet, so the figures above hold the schematic to it.

The converter rows come from the dc_transfer bench (the modulator as transistors with the decimator RTL
co-simulated) and the offset bench (ten fixed-seed mismatch samples at tt). Their figures are given,
with the run that made them, in the section on the sign-off run below.

The logic rows are met. `signoff sim signoff/adc.toml logic` runs the Icarus testbench of the decimator
(15 words, failures = 0, unknown_outputs = 0), and `signoff sim signoff/adc.toml flow` runs the stock
OpenROAD flow on sky130hd (0 routing violations, worst slack 0.868 ns at the slow corner and 0.242 ns at
the fast corner, both hold-limited, with a 5% derate). The decimator has 206 cells and 2,532 transistors
in 2,247 um2 of cells, and the routed block is 90 um by 90 um at 49% utilization.

The currents below were measured in the settling bench, which holds both integrators, the bias cell and
the clock generator.

| Block | tt (uA) | slow_cold (uA) | fast_hot (uA) | Budget at tt (uA) |
|---|---|---|---|---|
| ota1 | 8.64 | 6.08 | 12.94 | 4.9 |
| ota2 | 2.25 | 1.58 | 3.50 | 2.5 |
| bias | 0.69 | 0.49 | 0.96 | 0.6 |
| clockgen | 0.66 | 0.60 | 0.95 | 1.5 |
| comparator (comparator bench) | 0.048 | 0.037 | 0.22 | 0.1 |

## Run time

The conversion bench simulates the whole ADC with the decimator as its 2,454 kit transistors. At tt, with
a 16-cycle hold-off, it took 70,784 timepoints (256 a cycle over 276 cycles) and 354,469 Newton
iterations at 47.9 ms a timepoint, 3,389 s or 56.5 minutes by `rusage all`, on 8 cores at a load of 2 to
7. That misses the bench's target of 35 minutes by 21.5 minutes and the 30-minute aim by 26.5 minutes.
The run gave no word (RSTINT fell one cycle early and DONE never rose), so conversion_typical and power
are still open and the bench runs outside CI by `make conversion`. Correct comparator decisions need
timing-source corners 1 ns apart across the 11 to 29 ns after each rising CLK edge in which the strobe
can rise, which keeps 256 timepoints a cycle against the 167 that the budget assumed. Narrowing the
window from 8 to 32 ns cut the timepoints by 7% but raised the iterations by 2%, so it saved no time.
dc_transfer at slow_cold took 14.0 minutes (199,717 timepoints, 250 a cycle, 4.2 ms each), against 47.5
minutes with the first cut's timing source. The hold-off is back at 64 cycles, because 16 cycles left
ota2's common-mode feedback unsettled at fast_hot (design notes).

## Layout

sampler1 and ota1 are drawn by `make layout` (layout/integrator1.py, klayout.db). sampler1 is 213.9 um
by 154.4 um (33,024 um2) and ota1 210.4 um by 109.2 um (22,987 um2), from the layout script's own report
on the committed schematics. DRC, LVS and extraction pass in `signoff run signoff/integrator1.toml`, and
every bench of signoff/adc.toml simulates the two cells from their extraction. The extracted settling
misses at slow_cold (1.41 and 1.65 us) and gives no value at fast_hot (signoff/pending). doc/layout.png
is made by `make layout-png`.

## Sign-off run

The figures below come from `signoff run signoff/adc.toml` in a clean clone (the CI script), on the
schematics, on 23 December 2026. dc_transfer converts -0.6, 0 and +0.6 V with the modulator as
transistors and the decimator RTL co-simulated, and offset converts 0 V for ten fixed-seed mismatch
samples at tt.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| conversion | dc_transfer.error_lsb at -0.6, 0, +0.6 V | at most 65 LSB | 0, 0, 0 | 1, 0, 60 | 0, 0, 0 |
| inl | dc_transfer.inl_lsb | at most 4 LSB | 0 | 29.0 (missed) | 0.25 |
| gain_error | dc_transfer.gain_error_pct | at most 2 %FS | 0.009 | 1.66 | 0.032 |
| offset | dc_transfer.offset_mv | within 8 mV | 0 | 0.055 | 0 |
| (recorded) | dc_transfer.sum_cm_v, integrator 1 and 2 | | 0.923, 0.887 | 0.917, 0.884 | 0.931, 0.891 |
| offset_mismatch | offset.offset_mv, ten samples | within 8 mV | -5.18 to +11.86 (missed, sample 6) | | |

The words at tt are 5697, 16576 and 27455, against 5698, 16576 and 27456 for the ideal loop, which
differ from them only by the loop's residue. At slow_cold the +0.6 V word reads 27811, 19.6 mV high, which is the one
open nonlinearity. The offset samples read 0.55, 1.38, -3.14, 0.55, -5.18, 11.86, 2.92, -0.11, -1.93
and -2.15 mV.

The run took 2,859 s of wall time on 8 cores, and its repeat on the final commit 2,715 s. Its longest bench, dc_transfer at slow_cold, took 47.5
minutes on one core for 237,432 timepoints (279 a cycle, 12 ms a timepoint).

## Use

`signoff` is a tool that this project needs: it runs the benches at the corners and holds every figure
to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending.

On a fresh machine with the SKY130 PDK, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and
signoff on the path:

    make convert VIN=0.3   # one conversion at tt, decimator co-simulated, about 6 minutes
    make test              # builds from source and runs the project's own tests

`make convert` prints the input, the word, the 12-bit code and the input that the word reads (for 0.3 V:
word 22015, code 2958, 0.29994 V, run at tt before the drawn cells were taken into the configuration).
`make conversion` runs the whole ADC with the decimator as its kit transistors (about an hour),
`make powerup` the power-up conversions at slow_cold and fast_hot, and `make crossings` the block benches
at the corner crossings, all outside CI.

`make signoff` runs `signoff run` on each configuration in signoff/, and `make pending` prints the open
items. .ci/run does all of these.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, ota1, ota2, sampler1, sampler2, comparator, clockgen, and the parents integrator1, integrator2, modulator and adc |
| bench/ | ngspice decks, one a bench |
| rtl/ | decimator.sv |
| flow/ | synthesis script, the writer of the decimator's kit-ordered SPICE netlist, and the OpenROAD flow script |
| mk/ | make fragments for the logic and the flow |
| model/ | the transfer equations and the bench measurements |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | the project's own tests |
| doc/ | design review and design notes |
