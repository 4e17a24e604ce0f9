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

The datasheet, doc/datasheet.md, gives the pins and their timing, every row of the specification with
its figure at each corner and the source of that figure, the supply currents, the noise, the areas and
the main curves. This section keeps what the datasheet does not: the run time and the layout.

The figures come from `signoff run` in a clean clone (the CI script on commit 105fa59, 25 December
2026). The ota1 and settling figures, and every bench that holds the first integrator, use the
extraction of the drawn sampler1 and ota1; ota2, the samplers' second stage, the comparator, the bias
and the clock generator are schematics with estimated wire loads. The model's figures come from
model/loop.py with the block figures of the transfer bench at each corner, and its clocked noise is an
estimate from .noise. The limits are the specification's, and signoff/pending lists each row that is
not met or not run.

In that run signoff/integrator1.toml and signoff/adc.toml both ended SIGNOFF PASS. Every row of the
specification and of the project's own was met at every corner, and all six planted faults (five in
signoff/adc.toml, one in signoff/integrator1.toml) were caught. transfer made no decision against the
sign of x2' in its 768 at any corner. The whole-ADC conversion with the decimator as its kit
transistors (bench conversion, tt, +0.3 V) read D = 22015, equal to the word of its own bitstream, and
measured 27.60 uW. The stretch
goal of 20 uW is missed (pending item power_stretch). The model's SNDR is 79.0, 79.2 and 78.7 dB at
tt, slow_cold and fast_hot, and it agrees with the transistors within 0.045 %FS. The ten offset
samples, each read from 64 integrating cycles, read -4.72 to +4.48 mV. The reset now ends 1.7 to 3.9
ns after P2D falls and 9.8 ns or more before P1 rises (bench clockgen, clock generator as a
schematic), with no reset glitch inside any conversion of transfer.

## Run time

The run-time budget is 45 minutes of wall time for CI on 8 cores, 160 core-minutes, and 35 minutes for
the transistor conversion on one idle core. None is met yet (pending item run_time). The CI run above
took 2,994 s (49.9 minutes) of wall time and 172.1 core-minutes of user time, with nothing else
running on the machine. The table below gives each long bench's cost in that run, by `rusage all` in
each run folder.

| Bench | Runs | Core-minutes | Timepoints a cycle | Time a timepoint |
|---|---|---|---|---|
| transfer (three conversions and block runs a corner) | 3 | 75.5 | 271 (820 cycles a run) | 5.3 ms |
| conversion (decimator as transistors) | 1 | 47.3 | 246 (278 cycles) | 41.4 ms |
| offset (64 integrating cycles, ten samples) | 10 | 26.2 | 274 (86 cycles a run) | 6.7 ms |
| settling | 3 | 9.5 | | 4.0 ms |
| bit_timing | 3 | 4.3 | | 18.8 ms |
| clockgen | 3 | 2.7 | | 0.7 ms |

The remaining benches, the faults and the build take the rest. The conversion bench ran at a load of 8
for its first 30 minutes or so and alone after that, so its time is the CI's wall time. The CI runs on
commits d8171d0 and adf0375 took 57.8 and 59.5 minutes and 195.9 and 298.7 core-minutes, the second
with whole-conversion offset samples (118.0 core-minutes) and the Sparse solver in the co-simulated
decks.

A second CI run, on commit 024192a, which changes only documents, took 3,150 s (52.5 minutes) and 159.5
core-minutes of user time (160.6 with system time), with the same timepoints in every bench, so the
same work varies by about 5% in wall time and 7% in core time between runs on this machine.

The CI run on commit 381e16e (25 December, a later machine of the same kind, in a clean clone with
no other run of this project beside it) passed in 4,783 s (79.7 minutes) with 328.3 core-minutes of
user time. Its conversion bench took the same 68,435 timepoints in 73.8 minutes against 47.3, so that
machine ran the same work about 1.5 times slower than the one above.

The CI run on commit 392902b (26 December, 8 cores, in a clean clone with an empty HOME and no other
run of this project beside it) passed in 3,026 s (50.4 minutes) with 180.8 core-minutes of user time
and 1.9 of system time, by `/usr/bin/time -v`. Its conversion bench took the same 68,435 timepoints in
47.5 minutes, against 47.3 on commit 105fa59, so that machine ran at the speed of the first one above.
A second run there, on commit b65666d (which changes only this README), in a clean clone beside the
main checkout so that signoff also compared the lock, passed in 2,780 s (46.3 minutes) with 163.8
core-minutes of user time, its conversion bench 43.9 minutes with the same timepoints.

The offset samples now integrate 64 cycles, which reads each of the ten mismatch samples within
0.03 mV of its whole conversion, and KLU took 14% off the co-simulated decks with the same figures
(design notes, sections 8 and 10). The loop decks copy the comparator's latch difference onto a
capacitor, so that no decision turns sign inside a long step, which costs 3 to 6% more timepoints. The
conversion bench is not faster: a 200 ns step, Gear integration, a looser reltol and a strobe aid cut
to the strobe alone were tried and each cost accuracy or time, and trtol 30, which took 40% off its
timepoints, let the transistor decimator miscount (D 33,651 against 22,016 from its bitstream), so it
was taken out.

One CI run under `taskset -c 0,1`, as a 2-core machine would run it, was made on commit 0900b36 in a
clean clone, beside three to eight other runs on the other six cores. It passed in 5,840 s (97.3
minutes) with 191.7 core-minutes, within the 100-minute target by 2.7 minutes. Its conversion bench
started 34 minutes into the run and took 53.4 minutes, and transfer took 92.6 core-minutes. That commit
lacks the latch monitor, whose 3 to 6% more timepoints in the loop decks would bring this tree to
about the 100-minute target on two cores (an estimate, since this tree was not run there). A machine 1.85 to 2.85 times slower
than this one, as the second machine of the built converter's review was, is not covered: its
conversion bench alone would take 1.5 to 2.2 hours. Each bench's time-out is at least four times its
run above (conversion 240 minutes, transfer 160, offset 20), taken from runs under load, since no idle
run of this tree was made.

What sets the conversion bench's time (design notes, sections 4 and 5): three quarters of it is the
evaluation of the decimator's transistors, which ngspice repeats at every Newton iteration although
they switch only in the few nanoseconds after a clock edge. Bypass took a third off that load and
reads the power 2.3% high against a run without it. The benches' clock has 0.5 ns edges with one corner
0.2 ns into every rising edge, the comparator's strobe has nine corners 1 ns apart around its first
delay, and the conversion bench takes a 200 ns maximum step, while the co-simulated benches keep 50 ns.

## Layout

sampler1 and ota1 are drawn by `make layout` (layout/integrator1.py, klayout.db), which reads their
device sizes from the schematics. sampler1 is 213.9 um by 154.4 um (33,024 um2) and ota1 259.8 um by
108.9 um (28,295 um2, with the replica reference and the reset preset of the common-mode feedback), as
signoff reports them. `signoff run signoff/integrator1.toml` passes DRC, LVS, extraction, the layout
fault, and the settling row on the drawn cells alone at every corner. doc/layout.png is made by
`make layout-png` and shows the cells before the replica was added.

## Use

`signoff` is a tool that this project needs: it runs the benches at the corners and holds every figure
to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending.

On a fresh machine with the SKY130 PDK, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and
signoff on the path:

    make convert VIN=0.3   # one whole conversion at tt, decimator co-simulated, about 13 minutes
    make test              # builds from source and runs the project's own tests

`make convert` prints the input, the word, the 12-bit code and the input that the word reads (for 0.3 V:
word 22016, code 2958, +0.30000 V, in 731 s with its build in a fresh clone of commit bc99175, with
nothing else running, 25 December; ota1 and sampler1 extracted, the other blocks as schematics and the
decimator as its co-simulated RTL).
`make conversion` runs the whole ADC with the decimator as its kit transistors at tt, the bench that
CI runs for conversion_typical and power (about an hour). Outside CI, `make netlist-check` runs the
decimator's transistor netlist alone for one conversion (about 30 to 50 minutes), `make powerup` the
power-up conversions at slow_cold and fast_hot, `make crossings` the block benches at the corner
crossings, and `make plots` the datasheet's curves.

`make signoff` runs `signoff run` on each configuration in signoff/, and `make pending` prints the open
items. .ci/run does all of these.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, ota1, ota2, sampler1, sampler2, comparator, clockgen, and the parents integrator1, integrator2, modulator and adc |
| bench/ | ngspice decks, one a bench, the measurements that read their waveforms, and the transfer bench |
| rtl/ | decimator.sv |
| flow/ | synthesis script, the writer of the decimator's kit-ordered SPICE netlist, and the OpenROAD flow script |
| mk/ | make fragments for the logic and the flow |
| model/ | the transfer equations and the behavioural model of errors and noise |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | the project's own tests |
| doc/ | datasheet with its curves and the scripts that make them, design review and design notes |
