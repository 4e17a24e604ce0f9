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

The figures come from `signoff run` in a clean clone (the CI script on commit adf0375, 24 December
2026). The ota1 and settling figures, and every bench that holds the first integrator, use the
extraction of the drawn sampler1 and ota1; ota2, the samplers' second stage, the comparator, the bias
and the clock generator are schematics with estimated wire loads. The model's figures come from
model/loop.py with the block figures of the transfer bench at each corner, and its clocked noise is an
estimate from .noise. The limits are the specification's, and signoff/pending lists each row that is
not met or not run.

In that run signoff/integrator1.toml ended SIGNOFF PASS and signoff/adc.toml SIGNOFF OPEN. Every row of
the specification was met at every corner, and all five planted faults (four in signoff/adc.toml, one
in signoff/integrator1.toml) were caught. The one open row is decision_errors, a row of the project's
own: transfer made 3 decisions of 768 against the sign of x2' at fast_hot, none at tt and slow_cold
(pending). The whole-ADC conversion with the decimator as its kit transistors (bench conversion, tt,
+0.3 V) read D = 22016, equal to the word of its own bitstream (error 0 LSB), and measured 27.79 uW.
The stretch goal of 20 uW is missed (pending item power_stretch). The model's SNDR is 79.0, 79.3 and
78.6 dB at tt, slow_cold and fast_hot, and it agrees with the transistors within 0.037 %FS. The ten
offset samples, each a whole conversion, read -3.40 to +3.62 mV.

## Run time

The run-time budget is 45 minutes of wall time for CI on 8 cores, 160 core-minutes, and 35 minutes for
the transistor conversion on one idle core. None is met yet (pending item run_time). The CI run above
took 3,568 s (59.5 minutes) of wall time and 298.7 core-minutes of user time (1.8 more of system time),
with a CI attempt on commit b042c14 beside it for its first 11 minutes. The table below gives each
long bench's cost in that run, by `rusage all` in each run folder.

| Bench | Runs | Core-minutes | Timepoints a cycle | Time a timepoint |
|---|---|---|---|---|
| transfer (three conversions and block runs a corner) | 3 | 115.3 | 261 (800 cycles a run) | 8.5 ms |
| offset (whole conversions, ten samples) | 10 | 118.0 | 263 (278 cycles a run) | 9.7 ms |
| conversion (decimator as transistors) | 1 | 58.1 | 237 (278 cycles) | 52.9 ms |
| settling | 3 | 9.5 | | 4.1 ms |
| bit_timing | 3 | 4.4 | | 20.0 ms |

The remaining benches, the faults and the build take the other 13 core-minutes or so. The conversion
bench took 3,487 s (58.1 minutes): it ran at a load of 8 to 9 for its first 35 minutes and nearly alone
after that. The CI attempt on commit b042c14 (which still had the reset release latch) took 3,879 s of
wall time and 261.9 core-minutes, with its offset samples read from 64 cycles, and its conversion bench
3,765 s. The CI run on commit 30e7dae, before this work, took 58.4 minutes and 317.0 core-minutes.

The transfer bench took about a quarter less than the dc_transfer and model benches that it replaces (152
core-minutes), and the 16-cycle hold-off and the decimator without acc1 (2,317 transistors against
2,591) took 14% off the conversion bench's timepoints. Each timepoint cost more under CI's load than
in the earlier runs, so the times a run did not fall as far as the counts. The short offset samples,
which would have saved about 90 core-minutes, read one mismatch sample 10.8 mV off its whole conversion
on the same tree (design notes, section 8), so the samples stay whole conversions. A run under
`taskset -c 0,1`, as a 2-core machine would run CI, was not made, and at these figures it would take
about two and a half hours, past CI's 120 minutes. A machine 1.85 to 2.85 times slower than this one, as
the second machine of the built converter's review was, is not covered either: its conversion bench
alone would take 1.8 to 2.8 hours. Each bench's time-out is at least four times its run above
(conversion 240 minutes, transfer 160, offset 50), taken from the runs under load above, since no idle run of this tree was made.

What sets the conversion bench's time (design notes, sections 4 and 5): three quarters of it is the
evaluation of the decimator's transistors, which ngspice repeats at every Newton iteration although
they switch only in the few nanoseconds after a clock edge. Bypass took a third off that load and
reads the power 2.3% high against a run without it. The benches' clock has 0.5 ns edges with one corner
0.2 ns into every rising edge, the comparator's strobe has nine corners 1 ns apart around its first
delay, and the conversion bench takes a 200 ns maximum step, while the precision benches keep 50 ns.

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

    make convert VIN=0.3   # one conversion at tt, decimator co-simulated, about 8 minutes
    make test              # builds from source and runs the project's own tests

`make convert` prints the input, the word, the 12-bit code and the input that the word reads (for 0.3 V:
word 22018, code 2959, +0.30011 V, in 467 s on commit 30e7dae at a load of about 2, 24 December).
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
