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

The figures come from `signoff run` in a clean clone (the CI script on commit 30e7dae, 24 December
2026). The ota1 and settling figures, and every bench that holds the first integrator, use the
extraction of the drawn sampler1 and ota1; ota2, the samplers' second stage, the comparator, the bias
and the clock generator are schematics with estimated wire loads. The model's figures come from
model/loop.py with the block figures of the model bench at each corner, and its clocked noise is an
estimate from .noise. The limits are the specification's, and signoff/pending lists each row that is
not met or not run.

In that run both configurations ended SIGNOFF PASS: every row of the specification was met at every
corner, and all four planted faults (three in signoff/adc.toml, one in signoff/integrator1.toml) were
caught. The whole-ADC conversion with the decimator as its kit transistors (bench conversion, tt,
+0.3 V, ota1 and sampler1 extracted, the other blocks schematic) read D = 22018, equal to the word of
its own bitstream (error 1 LSB, no wrong decision), and measured 26.98 uW, so conversion_typical and
power are judged in CI. The stretch goal of 20 uW is missed (pending item power_stretch). The model's
SNDR is 79.0, 79.3 and 78.6 dB at tt, slow_cold and fast_hot, and it agrees with the transistors
within 0.045 %FS. No decision went against x2' in dc_transfer at any corner.

## Run time

That CI run took 3,506 s (58.4 minutes) of wall time on 8 cores, within the 60-minute budget, and
317.0 core-minutes of user time (2.0 more of system time), against the 180 core-minute budget, which
is missed by 77%. By each run's own clock, the ten offset samples took 93 core-minutes, the model bench
82 (its block runs and three co-simulated conversions at each corner), dc_transfer 70 and the
transistor conversion 58. The co-simulated runs took about 6.4 ms a timepoint there against 5.0 ms
in the CI run before (commit 7b98002, 212.3 core-minutes without the conversion), although they took
11 to 13% fewer timepoints; the cause of the slower timepoints was not established.

The conversion bench simulates the whole ADC with the decimator as its 2,591 kit transistors (218
cells, with the reset synchronizer and clock buffers). In that CI run it took 3,478 s (58.0 minutes)
by `rusage all`, 76,310 timepoints (234 a cycle over the 326 cycles from the release of reset to the
loaded word) and 337,438 Newton iterations, 45.6 ms a
timepoint at a load of 7 to 8 on 8 cores. Run alone by `make conversion` on the same commit (24
December, load about 1, with `make convert` beside it for its first 8 minutes), the same bench took
3,063 s (51.1 minutes), 40.1 ms a timepoint, and read the same word and power. The target is 35
minutes on one idle core (30 as the aim), which is missed by 16 minutes (46%), and the specification's
aim of 30 minutes for CI is missed too.

What sets the bench's time (design notes, sections 4 and 5): three quarters of it is the evaluation
of the decimator's transistors, which ngspice repeats at every Newton iteration although they switch
only in the few nanoseconds after a clock edge; bypass, which skips a device whose voltages moved less
than the tolerances, took a third off that load and reads the power 2.3% high against a run without
it. The benches' clock has 0.5 ns edges, and ngspice still skipped the step cut at about one rising
edge in eight, so the bench adds one corner 0.2 ns into every rising edge (eight corners an edge took
13% more timepoints than two, and two 6% more than one). The comparator's strobe needs corners 1 ns apart, now nine around the first
strobe's delay in every loop bench. The conversion bench takes a 200 ns maximum step, since it judges
only its word against its own bitstream and the power, while the precision benches keep 50 ns, since
there a 200 ns step moved a word by 8 LSB. The hold-off stays at 64 cycles, because 16 cycles left ota2's
common-mode feedback unsettled at fast_hot. The levers left are fewer decimator transistors (the 56
flip-flops are 1,472 of the 2,591, and ABC scripts saved at most 3.5%) and a faster common-mode start
for a shorter hold-off, each a change of the architecture.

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
| bench/ | ngspice decks, one a bench, the measurements that read their waveforms, and the model bench |
| rtl/ | decimator.sv |
| flow/ | synthesis script, the writer of the decimator's kit-ordered SPICE netlist, and the OpenROAD flow script |
| mk/ | make fragments for the logic and the flow |
| model/ | the transfer equations and the behavioural model of errors and noise |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | the project's own tests |
| doc/ | datasheet with its curves and the scripts that make them, design review and design notes |
