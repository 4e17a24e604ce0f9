# lorsig ADC datasheet

## 1. Description

lorsig is a 12-bit second-order incremental sigma-delta ADC for SKY130, made for the sensor hub of a
wearable SoC. It converts one channel at a time at 1 kS/s from a 258 kHz clock and runs from 1.62 to
1.98 V over 0 to 70 C. A conversion takes two reset cycles and 256 integrating cycles. The loop is a
cascade of integrators with feedback, with all coefficients 0.5, built from two switched-capacitor
integrators on NMOS-input two-stage OTAs with buffered Miller compensation, a StrongARM comparator and a
beta-multiplier bias. A counting decimator in sky130_fd_sc_hd cells turns the 256 decisions into a
16-bit word S and raises DONE.

The input reads as u = VREF (2 S - 33152) / 32640, with VREF = 0.9 V. Full scale is 1.35 V
differential (±0.675 V), and one 12-bit LSB is 329.6 uV. The 12-bit code is round(2048 + u / LSB),
limited to 0 to 4095.

## 2. Pins

The ports of the top cell adc (spice/adc.spice) are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | analog input | 0.9 V reference, fed through 1 kOhm, also the input common mode |
| INP, INN | analog input | differential input around VREF, ±0.675 V full scale |
| CLK | input | 258 kHz conversion clock |
| RST_N | input | asynchronous reset, active low |
| START | input | starts a conversion, sampled on a rising CLK edge |
| D[15:0] | output | word S of the last conversion |
| DONE | output | rises when a new word is loaded into D |

## 3. Timing

Phase 1 of the loop follows CLK high and phase 2 CLK low. The comparator is strobed just after each
rising CLK edge and holds its decision through P1 and the following P2, and the decimator registers it
on the next rising edge, where it has been held for a whole cycle and the next strobe is at least 13 ns
away. The loop benches drive CLK through 1 kOhm with edges of 0.5 ns.

| Event | Timing |
|---|---|
| RST_N low | clears the decimator at once. RST_N must stay low until VDD is within its range, as the SoC's power-on reset holds it. |
| RST_N release | passes two synchronizer flops, then a hold-off of 16 cycles (62 us) keeps the integrators reset while the bias starts. The common-mode feedback of both OTAs is preset through every reset, so it needs no settling time of its own. |
| START | sampled on a rising CLK edge. A START during the hold-off, or in the two synchronizer cycles after the release, is kept and starts the first conversion when the hold-off ends. A START during a conversion is ignored. |
| Conversion | 2 reset cycles and 256 integrating cycles, 258 cycles (1 ms). The integrators' reset is held past the rising CLK edge until P2D has fallen, and released 1.7 to 3.9 ns after P2D and 9.8 to 17.6 ns before P1 rises (bench clockgen, clock generator as a schematic, CI run on commit 105fa59). Each decision is registered on the rising CLK edge after its strobe. |
| D and DONE | D is loaded, with the last decision, and DONE rises on the rising edge that ends the 256th integrating cycle. D holds its word until the next one is loaded. |
| DONE falls | at the START that a conversion from idle takes, or as integration begins when START is held high |

With START held high the converter runs back to back, and every word gives exactly one rising edge of
DONE.

## 4. Performance

The table below holds every row of the specification, with its limit, the worst figure at each corner,
the worst margin and the source of the figure. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62
V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, low). Rows marked pending are
not met yet or not measured, and signoff/pending gives their best figures.

<!-- table: written by doc/spec_table.py -->

Figures from `signoff run signoff/adc.toml`, CI script in a clean clone of commit 105fa59, 25 December 2026. Each cell is the worst value printed at that corner, and the margin is the worst over the corners.

| Row | Limit | tt | slow_cold | fast_hot | Margin | Source |
|---|---|---|---|---|---|---|
| conversion | at most 65 LSB | 1.00 | 2.00 | 1.00 | 63.0 | transistors, ota1 and sampler1 extracted |
| conversion_typical | at most 0 LSB | 0 |  |  | 0 | transistors, ota1 and sampler1 extracted |
| inl | at most 4 LSB | 0.251 | 0.586 | 0.251 | 3.41 | transistors, ota1 and sampler1 extracted |
| gain_error | at most 2 %FS | 0.0230 | 0.0781 | 0.0046 | 1.92 | transistors, ota1 and sampler1 extracted |
| offset | -8 to 8 mV | -0.110 | -0.276 | -0.165 | 7.72 | transistors, ota1 and sampler1 extracted |
| offset_mismatch | -8 to 8 mV | -4.72 |  |  | 3.28 | transistors, ota1 and sampler1 extracted, ten mismatch samples |
| settling | at most 1.5 us | 0.909 | 1.27 | 0.635 | 0.230 | transistors, ota1 and sampler1 extracted |
| ota1_phase_margin | at least 50 deg | 64.7 | 64.8 | 64.3 | 14.3 | transistors, ota1 and sampler1 extracted |
| ota1_gain | at least 80 dB | 83.6 | 82.8 | 83.6 | 2.80 | transistors, ota1 and sampler1 extracted |
| ota2_phase_margin | at least 50 deg | 58.1 | 55.9 | 60.9 | 5.92 | schematic |
| bias_startup | at most 20 us | 1.32 | 2.14 | 0.888 | 17.9 | schematic |
| sndr | at least 74 dB | 79.0 | 79.2 | 78.7 | 4.70 | model |
| model_agreement | at most 0.05 %FS | 0.0245 | 0.0449 | 0.0204 | 0.0051 | model against transistors |
| power | at most 30 uW | 27.6 |  |  | 2.40 | transistors, ota1 and sampler1 extracted |
| power_stretch (stretch) | at most 20 uW | 27.6 |  |  | -7.60 (missed) | transistors, ota1 and sampler1 extracted |
| logic_bench | at most 0 | 0 |  |  | 0 | RTL and gates (Icarus) |
| logic_reset | at most 0 | 0 |  |  | 0 | RTL and gates (Icarus) |
| flow_drc | at most 0 | 0 |  |  | 0 | routed decimator (OpenROAD) |
| flow_slack_slow | at least 0 ns | 0.177 |  |  | 0.177 | routed decimator (OpenROAD) |
| flow_slack_fast | at least 0 ns | 0.100 |  |  | 0.100 | routed decimator (OpenROAD) |

<!-- end of table -->

## 5. Supply current

The block currents below were read in the settling bench, which holds both integrators, the bias cell
and the clock generator, with ota1 and sampler1 extracted, in the sign-off run of section 4. The
comparator's current is from its own bench in the first cut's run, and the decimator's is an estimate
from its netlist. Supply power counts VDD and the power that the VREF source delivers.

| Block | tt (uA) | slow_cold (uA) | fast_hot (uA) | Budget at tt (uA) |
|---|---|---|---|---|
| ota1 | 11.21 | 8.05 | 16.27 | 4.9 |
| ota2 | 2.37 | 1.66 | 3.64 | 2.5 |
| bias | 0.69 | 0.49 | 0.96 | 0.6 |
| clockgen | 0.79 | 0.72 | 1.10 | 1.5 |
| comparator | 0.048 | 0.037 | 0.22 | 0.1 |
| decimator (estimate) | 0.22 | | | 0.8 |

The sum at tt is 15.4 uA, about 28 uW at 1.8 V with the reference, inside the 30 uW limit and above the
20 uW stretch goal. ota1 draws 2.3 times its budget, because its extracted settling at slow_cold is
limited by the slewing of its class-A output stage, and its replica reference adds about 0.45 uA. The
whole-ADC conversion with the decimator as transistors (bench conversion, tt, +0.3 V, ota1 and sampler1
extracted, in the sign-off run of section 4) measured 27.60 uW over the conversion, and its word
equalled the word of its own bitstream (22,015). That bench runs with ngspice's bypass for speed, which
read the power 2.3% higher in an otherwise equal pair of runs with an earlier clock-edge aid (27.29
against 26.68 uW, 24 December; design notes, section 5).

## 6. Noise

The noise figures are estimates from .noise with the phases held in P2, referred to the OTA's
differential input (`signoff sim signoff/adc.toml ota1_noise --corner C`, and the same for ota2_noise,
at tt, slow_cold and fast_hot on commit 0614a3d, 25 December 2026, with ota1 extracted and ota2 as its
schematic). ngspice has no periodic noise analysis, so no clocked figure here is a simulation of the
switched circuit. The band is 0.25 to 500 Hz.

| OTA | Thermal floor (nV/rtHz) | Flicker corner (kHz) | Band (uV rms) |
|---|---|---|---|
| ota1 (extracted), tt, slow_cold, fast_hot | 117, 116, 121 | 7.6, 7.3, 7.7 | 21.0, 20.5, 21.9 |
| ota2 (schematic), tt, slow_cold, fast_hot | 154, 158, 153 | 35.3, 31.6, 38.6 | 52.8, 52.4, 54.1 |

The model carries the kT/C noise of Cs1 (4kT/C a cycle), ota1's thermal noise over its settling
bandwidth and its flicker noise over the band, and gives the SNDR of section 4. It also adds to x1' in
every cycle the charge step that the block deck switch_charge reads at the loop benches' tolerances
(-18.3, -23.8 and -44.1 uV at tt, slow_cold and fast_hot). Most of that step is the simulator's own
charge error, which the transistor conversions carry as well. With the earlier 5 ns clock edges the
same deck read about a third of its step with reltol 1e-5 and Gear integration.

## 7. Area

The drawn first integrator is sampler1, 213.9 um by 154.4 um (33,024 um2), and ota1, 259.8 um by
108.9 um (28,295 um2), as `signoff run signoff/integrator1.toml` reports them. The routed decimator was
87.1 um by 87.1 um (7,590 um2) with 3,093 um2 of cells at 52% utilization in the stock OpenROAD flow
(`signoff sim signoff/adc.toml flow`) with its earlier 56 flip-flops. The present 47 flip-flops were
routed with no violation in the same flow, and their area was not read. The rest is not drawn. Scaled from the drawn cells, the
second integrator (eight 0.25 pF units and ota2) takes about 20,000 um2, and the bias cell, comparator
and clock generator about 8,000 um2, so the whole ADC is estimated at about 0.095 mm2 before
routing between the blocks.

## 8. Curves

Each curve is drawn by doc/plots.py (`make plots`, run at tt on 23 December 2026 on commit f340db8, before the 0.5 ns bench clock and the model's switch step) from the run folder named under it. The transfer and the spectrum come from
the model (model/loop.py) with the block figures of the model bench at tt (now the transfer bench), and the loop gain and the
settling from transistor runs with ota1 and sampler1 extracted.

![Transfer error and nonlinearity](transfer.png)

![Spectrum of a -1 dBFS sine near 100 Hz](spectrum.png)

![Loop gain of ota1 in both phases](loop_gain.png)

![Settling of the 0.8 V step](settling.png)

![Layout of sampler1 and ota1](layout.png)
