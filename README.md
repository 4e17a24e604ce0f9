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

The figures come from `signoff run` in a clean clone (the CI script on commit 7b98002, 24 December
2026). The ota1 and settling figures, and every bench that holds the first integrator, use the
extraction of the drawn sampler1 and ota1; ota2, the samplers' second stage, the comparator, the bias
and the clock generator are schematics with estimated wire loads. The model's figures come from
model/loop.py with the block figures of the model bench at each corner, and its clocked noise is an
estimate from .noise. The limits are the specification's, and signoff/pending lists each row that is
not met or not run.

In that run every row was met at every corner except these three, which are on the pending list:
conversion_typical and power, whose whole-ADC transistor bench runs outside CI, and decision_errors,
one wrong decision at fast_hot at 2.7 mV of x2'. The model's SNDR is 79.0, 79.3 and 78.6 dB at tt,
slow_cold and fast_hot, and it agrees with the transistors within 0.041 %FS. All four planted faults
(three in signoff/adc.toml, one in signoff/integrator1.toml) were caught. Outside CI, the whole-ADC conversion with the decimator as
transistors (`make conversion`, tt, +0.3 V, ota1 and sampler1 extracted, the other blocks schematic)
read D = 22017, equal to the word of its own bitstream
(error 0 LSB, no wrong decision), and measured 26.87 uW.

## Run time

That CI run took 2,729 s (45.5 minutes) of wall time on 8 cores and 212.3 core-minutes of user time
(1.6 more of system time), which is within the 60-minute wall budget and over the 180 core-minute
budget. The largest shares are the ten offset samples (about 7 minutes each), the model bench (its
block runs and three co-simulated conversions at each corner, about 25 minutes a corner) and
dc_transfer (about 22 minutes a corner).

The conversion bench simulates the whole ADC with the decimator as its 2,591 kit transistors (218
cells, with the reset synchronizer and clock buffers) and runs outside CI by `make conversion`. Its
run of 24 December at tt took 5,152 s (86 minutes) by `rusage all`, 108,808 timepoints (334 a cycle
over 326 cycles) and 442,134 Newton iterations, about 47 ms a timepoint, at a load of 5 to 9 on 8
cores while CI ran beside it. The target is 35 minutes on one idle core (30 as the aim), which is
missed by about 2.5 times, and the specification's aim of 30 minutes for CI is missed by 15 minutes.

Three things set the bench's timepoints (design notes, sections 4 and 5). The benches' clock has 0.5
ns edges, because with the former 5 ns edges the decimator's clock buffers switched mid-ramp, where
ngspice's step had grown past a flip-flop's delay, and the counter lost counts. Even with sharp edges
ngspice sometimes skipped the step cut after a clock corner, so the bench adds corners 0.2 ns apart
over the first 1.6 ns of every clock edge. The comparator's strobe needs corners 1 ns apart, which
this tt-only bench keeps to 16 to 23 ns after each rising edge (the other loop benches span 11 to
29 ns for every corner). The 50 ns maximum step stays, because 200 ns moved a word by 8 LSB, and the
hold-off stays at 64 cycles, because 16 cycles left ota2's common-mode feedback unsettled at fast_hot.
A timepoint takes about 47 ms with the decimator's transistors, against 5 to 9 ms in the
co-simulated benches.
Both targets are therefore missed, and conversion_typical and power stay pending until the bench
fits CI.

## Layout

sampler1 and ota1 are drawn by `make layout` (layout/integrator1.py, klayout.db), which reads their
device sizes from the schematics. sampler1 is 213.9 um by 154.4 um (33,024 um2) and ota1 243.2 um by
106.2 um (25,832 um2), as signoff reports them. `signoff run signoff/integrator1.toml` passes DRC, LVS,
extraction, the layout fault, and the settling row on the drawn cells alone at every corner
(0.900 and 0.666 us at tt, 1.260 and 1.112 us at slow_cold, 0.624 and 0.403 us at fast_hot for
the 0.8 V step and the 1.575 V packet). doc/layout.png is made by `make layout-png`.

## Use

`signoff` is a tool that this project needs: it runs the benches at the corners and holds every figure
to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending.

On a fresh machine with the SKY130 PDK, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and
signoff on the path:

    make convert VIN=0.3   # one conversion at tt, decimator co-simulated, about 7 minutes
    make test              # builds from source and runs the project's own tests

`make convert` prints the input, the word, the 12-bit code and the input that the word reads (for 0.3 V:
word 22015, code 2958, 0.29994 V, run at tt before the drawn cells were taken into the configuration).
`make conversion` runs the whole ADC with the decimator as its kit transistors (about 1.5 hours),
`make netlist-check` the decimator's transistor netlist alone for one conversion (about 50 minutes),
`make powerup` the power-up conversions at slow_cold and fast_hot, `make crossings` the block benches
at the corner crossings, and `make plots` the datasheet's curves, all outside CI.

`make signoff` runs `signoff run` on each configuration in signoff/, and `make pending` prints the open
items. .ci/run does all of these.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, ota1, ota2, sampler1, sampler2, comparator, clockgen, and the parents integrator1, integrator2, modulator and adc |
| bench/ | ngspice decks, one a bench, the measurements that read their waveforms, and the model bench |
| rtl/ | decimator.sv |
| flow/ | synthesis script, the writer of the decimator's kit-ordered SPICE netlist, and the OpenROAD flow script |
| mk/ | make fragments for the logic and the flow |
| model/ | the transfer equations and the behavioural model of errors and noise |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | the project's own tests |
| doc/ | datasheet with its curves and the scripts that make them, design review and design notes |
