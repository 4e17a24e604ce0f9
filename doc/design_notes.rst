======================================
lorsig ADC: design notes and failures
======================================

1. Purpose
==========

Each design failure met while building the ADC is kept here with its cause, its fix and the run that
showed it. Runs are named by their command (``signoff sim signoff/adc.toml BENCH --corner CORNER``) and
are schematic simulations unless a note says otherwise.

2. First OTA and bias
=====================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - ota1 phase margin 34.6 degrees in P1 and 42.1 in P2
     - The output stage drew 0.78 uA instead of 1.5 uA, and its L = 1 um gate capacitance was large
       beside Cc, so the output pole sat below crossover.
     - Output device L = 0.5 um and W = 16 um, Cc about 0.34 pF. Now 66.3 degrees in P2.
     - ota1_loop, tt
   * - ota2 phase margin 50.6 degrees in P2
     - Cc of 0.15 pF left the second pole too close to crossover with Ch2 and Cs2 on the output.
     - Cc raised to 0.2 pF. Now 58.3 degrees.
     - ota2_loop, tt
   * - Bias start-up took 84.8 us on a 1 ms ramp
     - The standard-Vt PMOS core did not conduct until VDD neared 1.5 V, and then the single weak
       pull-up beat the pull-down, so the start-up device stayed on and added current.
     - LVT core of L = 8 um, LVT reference diodes in the OTAs, three series L = 16 um pull-ups and a
       W = 4 um pull-down.
     - startup, tt
   * - Fatal model check (Pclm not positive) at ss
     - A pfet of W = 0.42 um and L = 20 um lies outside the range of the kit's binned model.
     - W = 0.55 um and L = 16 um.
     - startup, slow_cold
   * - start_us read 999 us at slow_cold
     - Trapezoidal integration left a few nA of false current in the zero-volt probes after the ramp
       corner, so the current never looked settled.
     - The start-up bench integrates with method=gear.
     - startup, slow_cold
   * - start_us negative when the current settled before the supply reached 90%
     - The measure subtracted the 90% time from an earlier settling time.
     - The figure is taken as zero when the current is already within 5% at 90% supply.
     - startup, tt
   * - First settling bench: 1.82 us for the 0.8 V step at tt
     - The 1 pF bench step capacitors lowered the feedback factor and loaded the output, which rang near
       1.4 MHz.
     - The bench drives half of each Cs1 for the step, so the summing nodes carry exactly the
       integrator's capacitance. Output device W = 16 um, feedback sinks L = 2 um.
     - settling, tt
   * - Settling 1.875 us at slow_cold with the real bias cell
     - An ideal 0.1 uA reference had stood in for the bias cell. The real cell gives 0.075 uA at
       slow_cold.
     - Every bench takes IBIAS from its own bias cell, and IB1 is scaled to 1.3 times the unit
       (0.103 uA at slow_cold). Now 1.47 us.
     - settling, slow_cold
   * - Burst of only 0.15 uA at slow_cold
     - The high-pass kick was a third of VDD into an LVT gate at ss.
     - The capacitive divider lifts the burst gate by 0.4 of VDD. Now 1.2 uA peak.
     - settling, slow_cold
   * - Mismatch samples left the tails, sinks, idle sinks and the bias cell's K device at one draw
     - Copies made with m= share one mismatch draw, so each group varied as a single device.
     - Every copy is its own instance with the same W, L and junction areas (ota1, ota2, bias). The
       typical figures did not move (ota1 gain 83.86 dB, settling 0.819 and 0.645 us). With an
       output stage of W = 12, the ten offset samples read 3.20, -1.99, -0.72, 4.19, -2.48, -3.20,
       4.85, -2.59, -0.22 and -3.75 mV (3.2 mV rms). With the committed W = 14 they read 3.42, -2.59, -0.55, 4.41, -2.26, -3.47, 5.07, -2.76, 12.35, -3.92 mV
       (5.2 mV rms), and sample 9 misses the 8 mV limit.
     - ota1_loop, ota2_loop, settling, startup and sampler, tt; offset, tt
   * - Sizing ota1's first-stage loads for matching loses the 80 dB gain row
     - The cross-coupled load leaves a differential conductance of gm(1 - r), where r is the ratio of
       the cross pair to the diodes. With the loads and the input pair both near gm/ID of 17, the
       first stage gives about (1 + r)/(1 - r) and the output stage only 38 dB (gm/gds of 79).
     - Three attempts with the loads at W = 4, L = 2: r = 0.8 gave 64.0 dB, r = 0.9 gave 69.3 dB and
       r = 0.95 gave 74.1 dB. With r = 0.95, an output device of W = 32, L = 1 and sinks of L = 4, the
       best figure was 80.3 dB with 56.4 degrees in P2 at tt, no margin for the other corners. The
       loads stay at W = 2, L = 1 with the cross pair equal to the diodes, so the sign of the load's
       differential resistance is still set by mismatch. The repair needs current-source loads with
       their own common-mode control.
     - ota1_loop, tt, schematic variants
   * - Longer first-stage loads raised ota1's current from 8.64 to 10.09 uA at tt
     - The output device (L = 0.5) mirrors the loads' gate voltage, and an L = 2 load needs more of it
       than an L = 1 load of the same W/L, so the output current follows the load length.
     - The loads keep L = 1. Output current is set by the output width and the sink count together.
     - settling, tt and slow_cold, schematic variants
   * - ota1 drew 8.64 uA at tt against its budget of 4.9 uA
     - Each output device carried 3.2 uA, twice what the budget allows.
     - Output device W = 14 with seven sinks a side, 2.8 uA a side. ota1 now draws 7.88 uA at tt and
       settles in 1.043 and 0.815 us at tt and 1.338 and 1.257 us at slow_cold. W = 12 with six sinks
       (7.12 uA) settled the 0.8 V step in 1.585 us at slow_cold once the bench's charge edge was
       fixed (row below), and W = 10 with five sinks in 1.726 us even before, so the budget is still
       missed by 3.0 uA.
     - settling, tt and slow_cold, schematic variants and the committed block
   * - ota2 phase margin of 8.7 degrees and gain of 39.9 dB at ss, 1.62 V and 0 C with typical passives
     - The loop benches tied each summing node to an output through 10 GOhm, so the input common mode
       followed the output. The operating point then settled with the input pair off, every output
       near 0.4 V and the common-mode servo at its limit. In the loop the reset's charge holds the
       summing nodes at VREF, so the state is the bench's own.
     - The DC paths feed back the differential output only and hold the summing nodes at VREF. Now
       55.3 and 81.0 degrees and 80.3 dB there, and no figure moved at the sign-off corners.
     - ota2_loop, crossing ss_cold
   * - Settling bench refused its 0.8 V step at ff, 1.62 V and 70 C (0.750 V read)
     - The bench's 5 ns charge edge carried the summing nodes past both rails, and the junctions took
       3 to 6% of the charge. The smaller step also settled sooner, 1.331 instead of 1.585 us at
       slow_cold for the W = 12 output stage, so the bench had been lenient.
     - The charge steps take 15 ns, which keeps the step within 1.5% at every corner (0.791 V at
       ff_hot_low). 50 ns also kept the charge, and the time still counts from the edge's start.
     - settling, crossing ff_hot_low and slow_cold
   * - Offset sample 1 read -9.38 mV with the drawn cells extracted
     - The four first-stage loads of W = 2, L = 1 (2 um2 each) were the largest mismatch term. The
       loads and the input pair run near the same gm/ID, so the loads' threshold mismatch refers to
       the input almost one for one.
     - Loads of W = 4, L = 2, four times the area at the same W/L, with the cross pair still equal to
       the diodes. The ten samples read -1.49, 0.77, 0.44, 0.00, -5.24, 2.87, -0.99, 0.99, -3.25 and
       3.36 mV (standard deviation 2.62 mV), and the gain row keeps 82.8 dB at slow_cold. The input
       pair (32 um2) is unchanged.
     - offset, tt, ten samples, extracted
   * - The L = 2 loads nearly doubled the output current at the same output width
     - The L = 0.5 output device copies the loads' gate voltage, and an L = 2 load needs more of it
       than an L = 1 load of the same W/L. At W = 14 the output device carries 5.60 uA against
       2.94 uA beside the L = 1 loads at tt, and 4.98 against 2.58 uA at ss and 0 C.
     - The output width is set from the current, so W = 7 matches the former W = 14, and the sink
       count follows the width. At that current (seven sinks, 7.86 uA) the extracted step settled
       in 1.442 us at tt against 1.185 us with the former loads, because the larger loads add gate
       capacitance on d1p and d1n.
     - operating point of one load pair and its output device alone at tt, ss and ff; settling, tt,
       extracted
   * - The extracted first integrator settled the 0.8 V step in 1.768 us at slow_cold (packet 1.407 us)
     - The charge step pushes the outputs 1.0 to 1.4 V further apart in the wrong direction through
       Ch1 before the OTA responds. The falling output then slews on its sinks alone, about 2 uA a
       side at slow_cold, and overshoots by about 0.18 V when the first stage leaves saturation.
       Cc moves the overshoot a little but not the slew.
     - Output device W = 11 with ten sinks a side (4.4 uA a side at tt) beside the W = 4, L = 2
       loads. The attempts are in the table below. ota1 now draws 10.79 uA at tt against 7.81 uA
       before, which misses its 4.9 uA budget by 5.9 uA.
     - settling, every corner, extracted

The settling attempts below are extracted, with sampler1 and ota1 drawn from each variant's schematic
and the other blocks as schematics. They come from ``signoff sim`` of the settling bench at slow_cold
on copies of signoff/adc.toml that point at each variant, with the charge edges after P2, on
23 December 2026 with three cores at a load of 5 to 7. Each run took about 110 s. Every variant has
the W = 4, L = 2 loads except the first row, which is the former block.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 30 22

   * - Output W (um)
     - Sinks a side
     - Cc (pF)
     - settle_us, step and packet
     - ota1 at slow_cold (uA)
   * - 14 (W 2, L 1 loads)
     - 7
     - 0.34
     - 1.768, 1.407 (missed)
     - 5.55
   * - 8
     - 7
     - 0.34
     - 1.674, 1.339 (missed)
     - 6.17
   * - 8
     - 8
     - 0.34
     - 1.672, 1.340 (missed)
     - 6.18
   * - 8
     - 8
     - 0.27
     - 1.855, 1.428 (missed)
     - 6.18
   * - 8
     - 8
     - 0.41
     - 1.591, 1.360 (missed)
     - 6.17
   * - 9
     - 8
     - 0.34
     - 1.481, 1.260
     - 6.68
   * - 9
     - 8
     - 0.41
     - 1.438, 1.261
     - 6.68
   * - 10
     - 8
     - 0.34
     - 1.341, 1.199
     - 7.18
   * - 10
     - 9
     - 0.41
     - 1.345, 1.206
     - 7.19
   * - 10
     - 10
     - 0.34
     - 1.340, 1.198
     - 7.20
   * - 11 (committed)
     - 10
     - 0.34
     - 1.257, 1.152
     - 7.71
   * - 12
     - 6
     - 0.34
     - 1.185, 1.129
     - 8.17

W = 11 keeps 0.24 us of margin at slow_cold, and W = 10 only 0.16 us on a bench whose charge edge
had moved the figure by 0.12 us. The committed block gives the figures below, extracted, from
``signoff sim signoff/adc.toml BENCH --corner CORNER`` and, for the second row, the drawn-cell bench
of ``signoff sim signoff/integrator1.toml settling``, on three cores at a load of 6 to 7. The
settling runs took 107 to 113 s by ``rusage all`` (46,200 to 46,800 timepoints) and the drawn-cell
runs 35 to 38 s. Phase margins are P1 and P2.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - settling.settle_us, step and packet
     - 0.902, 0.692
     - 1.257, 1.152
     - 0.627, 0.394
   * - settling.settle_us, drawn-cell bench
     - 0.900, 0.666
     - 1.260, 1.112
     - 0.624, 0.403
   * - settling.ota1_ua
     - 10.79
     - 7.71
     - 15.60
   * - ota1_loop.pm_deg
     - 75.05, 65.55
     - 75.82, 65.60
     - 73.46, 65.22
   * - ota1_loop.gain_db
     - 83.62
     - 82.80
     - 83.63
   * - ota1_loop.gain_swing_db
     - 83.07
     - 81.97
     - 83.13
   * - ota1_loop.pm_swing_deg
     - 65.23, 65.28
     - 64.92, 64.96
     - 65.00, 65.04
   * - ota1_loop.gbw_mhz
     - 3.83, 3.28
     - 2.95, 2.48
     - 4.99, 4.35

The ten offset samples in the first row of failures above come from ``signoff sim signoff/adc.toml
offset --corner tt --samples 10 -j 3`` on the committed block, in 33 minutes of wall time at a load
of 2 to 6, 419 to 614 s and about 90,000 timepoints a sample. A run two cycles shorter, before the
bench waited for the reset synchronizer, gave the same samples within 0.12 mV.

The planted fault of ota1 (tests/faults/ota1_short_input_pair.patch, the input pair at L = 0.15 um)
was run once on a patched copy: ota1_loop at tt read gain_db 62.0 against 83.6, phase margins 70.6 and
83.9 degrees, so ota1_gain catches it. The model with the tt block figures of the model bench and
that gain moves its SNDR from 79.0 to 78.9 dB and its words at -0.6, 0 and +0.6 V from 5698, 16576 and
27454 to 5702, 16576 and 27450. The leakage of a 62 dB integrator thus gives a gain error of about
0.02% of full scale and a distortion far below the noise, so only the short row catches the slip.

3. Samplers and comparator
==========================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - The comparator gave BIT = 1 even at -10 mV
     - At ngspice's default reltol of 1e-3 the convergence band on the regeneration nodes is about
       1.8 mV, larger than the signal.
     - The comparator bench runs at reltol = 1e-5. The loop benches rely on the phase latch below.
     - comparator, tt
   * - The comparator then held its previous state for +-1 mV
     - The first NAND set-reset latch loaded the two regeneration nodes unequally, depending on its
       state.
     - Matched inverters drive a NOR set-reset latch. It now resolves 50 uV at tt and 200 uV at
       slow_cold.
     - comparator, tt and slow_cold
   * - Integrator steps 100% off after a four-cycle reset
     - The switched-capacitor common-mode feedback of ota1 converges by about 0.92 a cycle, and the
       outputs collapsed when the reset was released early.
     - The sampler bench holds reset for 12 cycles. In the ADC the 64-cycle hold-off covers it.
     - sampler, tt
   * - x1' started 72 mV from zero after reset at slow_cold
     - The OTA offset times its gain fought minimum-width output reset switches.
     - Output reset switches widened to W = 8 um in sampler1 and 4 um in sampler2. The first state is
       now 8.3 mV at slow_cold and 0.7 mV at tt.
     - sampler, slow_cold
   * - Integral nonlinearity of 34 LSB and a code error of 51 LSB at +0.6 V
     - About once in 40 cycles the comparator resolved after CLK fell, so BIT changed in P2. The
       decimator had counted the old decision while the DAC used the new one, which moves the word by
       the weight of that cycle (11 mV for an early cycle). The late decisions were seen at x2' near
       zero and at reltol 1e-3.
     - A latch transparent while the strobe is high holds BIT through P2, so the DAC and the count
       always use the same decision. Three 100-cycle runs then showed no inconsistent cycle.
     - dc_transfer, tt; integrator-step runs of 48 and 100 cycles at 0, +0.3 and -0.6 V
   * - Mismatch samples left the VREF decoupling of each sampler at one draw
     - The decoupling devices of sampler1 (14) and sampler2 (3) were copies made with m=.
     - Each is its own instance of W = 10, L = 10. The comparator had no copies. The sampler bench
       reads the same charge and step errors as before.
     - sampler, tt

4. Decimator and clocks
=======================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - b[0] alone gave 256 instead of 257
     - The recurrence acc2 <= acc2 + acc1 + BIT with the old acc1 gives decision k the weight 256 - k.
     - acc2 adds the updated acc1 plus BIT, which gives the weight 257 - k of the transfer.
     - Icarus testbench
   * - 2784 false unknown outputs in one run
     - Icarus 13 returned 1 from $isunknown for a fully known vector.
     - The testbench checks unknowns by a reduction XOR compared with 1'bx.
     - Icarus testbench
   * - Isolation and probe cells in the netlist
     - abc mapped the kit's lpflow cells.
     - They are excluded with -dont_use.
     - synthesis
   * - Cells without pin directions in the netlist writer
     - Yosys read the RTL before the Liberty file.
     - read_liberty -lib comes first.
     - synthesis
   * - Wrong words in the netlist check
     - ngspice reads > in a control-section let as output redirection.
     - The comparisons use gt and ne.
     - netlist check
   * - 15.2 ns of non-overlap at tt
     - The poly resistors of the delay were short.
     - Lengthened to l = 215 um, which gives 17.5 ns.
     - clockgen, tt
   * - The integrator's end value caught a 0.2 to 0.75 mV kick
     - P2B rises one gate ahead of P2 in clockgen, so the PMOS switches open first.
     - The settling bench reads the end value 5 ns before P2 falls and prints the kick as a comment.
     - settling, tt
   * - Taking the asynchronous reset off acc1 and acc2 gave 230 cells and 2,537 transistors, more
       than before
     - The kit has no falling-edge flip-flop without reset, so each of the 25 accumulator registers was
       mapped to a dfxtp_1 with its own clock inverter.
     - Synthesis merges the identical inverters after flip-flop mapping, so the 25 registers share one
       inverted clock. The netlist has 212 cells and 2,454 transistors, and a test bounds it at 2,460.
     - synthesis, make gate-test
   * - The gate-level testbench could not read the hold-off length
     - The synthesized netlist keeps no module parameters.
     - The RTL testbench reads HOLDOFF_CYCLES from the design, and the gate test is compiled with the
       value that make takes from the RTL.
     - make rtl-test, make gate-test
   * - The transistor netlist alone at tt counted 0, 3, 2 in the hold-off, held the integrators in
       reset for one cycle instead of two, and set the hold-off flag again during integration
     - The gate-level Icarus test passed, and so did the SPICE netlist converted back into Verilog
       with each pin named by the kit's SPICE port order, so the connections were right. The netlist
       had no clock buffering. CLK came from the 1 kOhm source with 5 ns edges straight to the
       flip-flops' clock pins, and one clkinv_1 drove all 25 falling-edge flip-flops, so the
       flip-flops were taken to trigger at different points of the slow ramp and race.
     - Synthesis inserts clkbuf_4 buffers on CLK and on the inverted clock (clkbufmap, with
       clkbuf_sink on the flip-flops' clock pins). This alone did not cure the run (next row).
     - decimator netlist alone, tt, 103 cycles, about 10 minutes
   * - With the clock buffers the same 103-cycle run still counted 2, 3, 1, 1 in the hold-off. The
       first run of the netlist check gave no word in 1,423 s, because RSTINT never fell. Both
       synchronizer flip-flops set at the first edge, and the counter went 0, 1, 3, 1, 3.
     - The steps across each clock edge were about 1 ns, set by the clock source's own corners and
       longer than the delays inside a flip-flop, so flip-flops on one clock net took each other's
       new state in the same edge. The error is the simulator's. With trtol = 1 (three times the
       run time) the synchronizer was right but the counter still skipped (3, 5, 7).
     - The netlist check adds a timing aid with corners 0.5 ns apart from 3 ns before to 4.5 ns after
       every CLK edge. Seven cycles then gave the synchronizer and counter states of the RTL, at 259
       timepoints a cycle.
     - make netlist-check, tt, seven-cycle sections
   * - The netlist writer stopped at the tie cell of the reset synchronizer
     - The synchronizer's constant 1 needs a conb_1 whose LO output is unused, and the writer refused
       any unconnected pin.
     - The writer leaves the unused output of a tie cell open and does not count the cell's two
       resistors as transistors. The netlist has 218 cells and 2,591 transistors, and a test bounds
       it at that count.
     - make decimator-netlist
   * - The netlist check's word read 22,246 against 22,187 for its BIT pattern, 59 high, while RSTINT
       fell and DONE rose at the right edges
     - Not found. The sequencing registers on the rising clock were right, so the error lies in the
       accumulators on the inverted clock or in their timing against the aid. The run saved no
       internal node.
     - Open. A rerun that saves acc1 and acc2 at every falling edge shows the first wrong decision.
     - make netlist-check, tt, 2,850 s
   * - The conversion bench's decimator crossed its clock edges in steps of 0.5 to 3 ns
     - The strobe corners of the harness cover 11 to 29 ns after the rising edge only, and the
       default charge tolerance (1e-14 C) is above the charge that a cell's internal node swings,
       so the truncation-error check never shortened the steps at the clock edges. A charge
       tolerance of 1e-16 C left one double count in 12 cycles, and 1e-17 C several.
     - The conversion bench puts corners 0.15 ns apart where the buffered clocks reach the flops at
       tt (2.7 to 4.2 ns into the rising edge and 3.1 to 4.6 ns into the falling one). The hold-off
       counter then counted every one of 30 cycles, at 221 timepoints a cycle for the decimator
       alone against 126.
     - decimator alone at tt, 12 to 31 cycles
   * - The flow failed in CI with no rule for 2_1_floorplan.sdc
     - CI runs the configurations under make -j, and the stock flow's make inherited the job server
       and ran its steps out of order.
     - flow.sh runs the stock flow's make serially, without the caller's make variables.
     - flow under make -j 2
   * - The whole-ADC conversion with the clock-edge corners gave no word at tt
     - RSTINT fell after edge 68, as the RTL has it, but had not risen when the run ended at cycle
       326, two cycles after the word was due, so the counter still lost counts during integration.
       The corners were placed from the decimator run alone, and in the whole ADC the clock also
       drives the clock generator through the same 1 kOhm, so the buffered edges may reach the flops
       at other times. The run saved no internal node of the decimator.
     - Open, and listed as pending. The run took 110,366 timepoints (339 a cycle) and 450,100
       iterations, 5,442 s by rusage all at a load of about 9 on 8 cores.
     - make conversion, tt
   * - With 1 ns bench clock edges and no clock-edge corners, the whole ADC's decimator made 29
       accumulator errors in 108 falling edges and lost counts in the hold-off
     - After the clock source's corner at the start of an edge ngspice cuts the step to a tenth of the
       edge, then doubles it. With a 1 ns edge the steps had grown to 0.4 to 0.8 ns when the buffered
       clocks reached the flip-flops.
     - The harness drives CLK with 0.5 ns edges, as a kit clock buffer does. The same 109-cycle
       section then counted right at every edge, with steps of 0.05 to 0.1 ns over the first 1.3 ns
       of each edge, and took 226 timepoints a cycle against 339 with the 5 ns edge and its corners.
     - 109-cycle sections of the conversion bench, tt, 23 December
   * - With 0.5 ns edges the whole conversion lost counts at four of 262 integrating edges (191 read
       as 172 at edge 260), so DONE never rose, while both accumulators were right at all 326 falling
       edges
     - At those edges ngspice landed 3 to 5 ps short of the clock source's corner and did not cut the
       following step, which was 0.3 to 0.8 ns long and crossed the counter's carry. A clock source
       alone shows the same: 41 of 329 rising edges of a pulse source, and 7 of a repeated
       piecewise-linear one, began with a step of 0.33 ns in place of 0.05 ns, and no falling edge did.
     - The conversion bench adds corners 0.2 ns apart over the first 1.6 ns of every clock edge, none
       on a clock corner. The whole conversion then counted right at every rising and falling edge
       and read D 22017 from BIT 22017 (make conversion, tt, 5,152 s, 108,808 timepoints, 24
       December).
     - whole conversion, tt, 4,884 s, 97,975 timepoints, load 5 to 6, 23 December. A second run
       with the tt strobe window raised DONE early the same way (4,481 s, 85,775 timepoints).
   * - The decimator netlist alone with edges of 0.2, 0.5 or 1 ns and no timing aid let RSTINT fall
       after edge 45 in place of 69
     - Without the clock generator and the loop, no node of the deck held the step short after an
       edge, and the hold-off counter skipped.
     - None yet. The netlist check keeps its own timing aid and stays on the pending list.
     - make netlist-check deck with the edge changed, tt, 2,572 to 2,591 s
   * - Corners 0.2 ns apart over the first 1.6 ns of both clock edges cost about 100 timepoints a
       cycle of the whole conversion's 334
     - Each corner cuts the next step to a tenth of the smaller of the step before it and the gap to
       the next corner, so eight close corners an edge cascade into steps of a few picoseconds.
       Only the first corner matters: a clock source alone skipped its cut at 29 to 41 of 328 rising
       edges and at none of 327 falling edges, and the skipped step ran from the corner to 0.41 ns.
     - The conversion bench keeps one corner 0.2 ns into every rising edge, which bounds that step
       while the clock is still below the buffers' threshold. Two corners an edge (0.1 and 0.3 ns,
       both edges) read D 22017 from BIT 22017 with 96,336 timepoints against 108,808 at a 50 ns
       step; one corner on rising edges alone read D 22018 from BIT 22018 with 76,310 against
       80,715 for two at a 200 ns step. Every counter and accumulator step was right at all 326
       edges in each run, by the saved registers.
     - whole conversions at tt, 24 December, load 4 to 8
   * - The decimator netlist alone with 0.5 ns edges, one corner 0.2 ns into every rising edge and
       bypass read the word 22,141 against 22,187 (the third attempt at the netlist check)
     - Not found. RSTINT fell after edge 69 and DONE rose once after edge 325, as expected, so the
       sequencing counted right and the accumulators did not. Without the loop the falling edges,
       where the accumulators load, have no node that holds the step short, unlike the whole ADC,
       whose accumulators were right at every edge with the same aid.
     - None yet, and netlist_check stays on the pending list with its three attempts.
     - netlist-check deck with the edge and aid changed, tt, 1,822 s, 52,293 timepoints, 24
       December

The netlist check (``make netlist-check``) simulates the decimator's transistor netlist from synthesis
alone at tt for one whole conversion, with no layout. RST_N is released 1 us after a rising edge,
START is pulsed in the hold-off, and BIT repeats 1, 1, 0 through 1 kOhm, changing 20 ns after each
rising edge. The expected word is the transfer of the architecture's section 2 computed from BIT at
the falling edges of the 256 integrating cycles. Counted from the last rising edge before the
release, RSTINT must fall after edge 69 and DONE must rise once, after edge 325. The run on the
final netlist (218 cells, 2,591 transistors) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Result
     - Expected
   * - Word
     - 22,246
     - 22,187
   * - Edge after which RSTINT fell
     - 69
     - 69
   * - Edge after which DONE rose, and rises
     - 325, one
     - 325, one
   * - Timepoints, Newton iterations
     - 87,699 and 307,493
     -
   * - Run time by rusage all
     - 2,850 s (47.5 minutes) on one core, load 3.3 to 6.3
     -

The check therefore fails on the word, and its mismatches figure reads 1.

5. Loop and benches
===================

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - dc_transfer took 8.7 minutes for 0.35 ms of conversion (411 timepoints a cycle)
     - ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, so the
       co-simulated decimator tightened every step of the analog core.
     - The co-simulation decks set xtrtol=7, which gives 165 timepoints a cycle and 9.3 ms a timepoint.
     - dc_transfer, tt, 0.08 ms sections run side by side
   * - dc_transfer at slow_cold read an offset of 79 mV and a code error of 241 LSB, and tt read 120 LSB
       at +0.6 V
     - After the clock corner ngspice stepped across the strobe and the comparator's regeneration in
       one step of about 6 ns, and Newton settled on the wrong latch state. Seven of 35 decisions at
       slow_cold were wrong, some at 0.33 V of input, and the wrong decisions drove both integrators
       beyond their swing. The same comparator alone decided every case right.
     - The bench harness has a flat source with a corner every 1 ns from 8 to 32 ns after each rising
       CLK edge, which spans the strobe at every corner. The same 35 cycles then had no wrong
       decision, with 1.8 times the timepoints. Gear integration alone left two wrong decisions.
     - integrator-step run of 44 cycles at 0 V, slow_cold
   * - The conversion bench did not finish in CI's time
     - The 2,532 transistors of the decimator are evaluated at every timepoint that the analog core
       needs. A ten-cycle section took 378 s with Sparse and 346 s with KLU, about 150 s of it set-up,
       and the decimator alone took 85 to 121 ms a timepoint. A whole conversion at tt was stopped
       unfinished after 54 minutes of CPU.
     - The bench runs outside CI by ``make conversion``, and its rows stay on the pending list.
     - conversion, tt
   * - Two offset samples gave no figure
     - wrdata prints ten digits, so two timepoints at a breakpoint of the timing source printed equal,
       and the measurement refused a time column that did not strictly increase.
     - The measurement merges equal times and refuses only time that runs backwards, with a test for
       both.
     - offset, tt, samples 6 and 10
   * - With corners every 2 or 4 ns, or a smooth sine of 2.4 to 8 ns period in place of the flat
       source, 1 to 3 of 41 decisions at tt went wrong, at 4 to 160 mV of x2'
     - The step that crossed the strobe's edge was 0.6 ns or more, and trapezoidal integration rang
       on STROBE, so the comparator resolved the ringing. The sine's curvature did not hold the step
       below 1.2 ns. Gear integration took 256 to 299 timepoints a cycle and still erred.
     - The corners stay 1 ns apart, which holds the step at the strobe to 0.3 ns, but span only 11 to
       29 ns after the edge. The strobe rises at 13.3 to 13.9 ns at fast_hot, 16.8 to 18.3 ns at tt
       and 24.4 to 25.7 ns at slow_cold. A 60-cycle section then takes 251 timepoints a cycle
       against 279, and 8.6% fewer iterations, with no wrong decision at tt or slow_cold.
     - 60-cycle sections of the dc_transfer loop at +0.6 V, every corner
   * - One decision at x2' = -1.34 mV went wrong with steps of 0.04 ns across the strobe
     - The loop benches run at the default reltol of 1e-3, where the comparator's regeneration nodes
       converge only to about 1.8 mV.
     - decision_errors ignores decisions within 2 mV of zero. Stepping faults showed 12 to 200 mV.
     - 60-cycle section at +0.6 V, slow_cold
   * - Without the strobe corners, with a charge tolerance of 1e-15 or 1e-16 C in their place, 36 and
       26 decisions of one conversion went wrong at tt
     - The smaller tolerance shortened the steps where cell nodes switch, but not across the strobe,
       and the runs took 87,834 and 110,962 timepoints, no fewer than the 87,951 with the corners.
     - The strobe corners stay.
     - one co-simulated conversion at +0.6 V, tt, 23 December
   * - A 200 ns maximum step in place of 50 ns moved the +0.6 V word by 52 (8 LSB) with no wrong
       decision
     - Likely cause: over the long flat parts of each phase the truncation-error check does not hold
       the step, because the default charge tolerance of 1e-14 C is larger than reltol times the charge on the
       hold capacitors, so the 50 ns maximum step sets the accuracy of the settled charge.
     - The maximum step stays at 50 ns. The run took 72,914 timepoints, 17% fewer.
     - one co-simulated conversion at +0.6 V, tt, 23 December
   * - With 0.5 ns clock edges dc_transfer at fast_hot again decided once against x2', at +2.7 mV
       (2335.3 us, in the +0.6 V conversion), with conversion errors of 0 and 1 LSB
     - Not found. The wrong decisions seen so far lie within 5 mV of zero, where the loop's reltol of
       1e-3 leaves the regeneration nodes about 2 mV uncertain, and they move between runs.
     - With the strobe window narrowed to the first strobe's delay (next row) the same bench made
       no wrong decision in 768 at fast_hot, nor at tt and slow_cold, and the row is met. The cause
       of the earlier decisions was not found, and the row stays in every CI run.
     - dc_transfer, fast_hot, 1,344 s, 23 December; dc_transfer at every corner, 24 December
   * - The strobe corners 1 ns apart from 11 to 29 ns after every rising edge cost about 85
       timepoints a cycle of the co-simulated benches' 270, although the strobe moves by at most
       1.3 ns within a run
     - The window was fixed to cover the strobe at every corner and sample, from 13 ns after the
       edge at fast_hot to 25 ns at slow_cold.
     - Each loop deck stops just after the first strobe, measures its delay from the CLK edge
       (17.8, 24.8 and 13.6 ns at tt, slow_cold and fast_hot) and replaces the repeated window by
       nine corners from 3 ns before to 5 ns after it, through alter on the source's vector. The
       three dc_transfer runs took 219,181, 220,052 and 219,905 timepoints against 252,625, 254,349
       and 247,397 (13% fewer), with no wrong decision in 768 at any corner. The words at tt were
       unchanged; at slow_cold the 0 V word moved by 10 (inl 0.920 against 0.586 LSB) and at
       fast_hot the +0.6 V word by 1, where the one wrong decision of the earlier run did not
       recur. Offset samples 1 and 2 read the same figures as before (-1.324 and
       +0.993 mV) with 11.5% fewer timepoints.
     - dc_transfer at every corner and offset samples 1 and 2 at tt, 24 December, load 5 to 9
   * - The first narrowed strobe window landed its corners on whole nanoseconds, drifted 0.03 ns a
       cycle, and repeated only in the first cycle after START
     - A vector written into alter through $& substitution keeps six significant digits, which is
       1 ns at 250 us; and the source's repeat starts at the index that r= named when the deck was
       read, so a shorter vector moved it.
     - The decks build the new vector with let, which keeps full precision, and keep the 21 points
       up to tfirst in their places. The corners then sat at the measured delay minus 3 ns to plus
       5 ns in every cycle.
     - 70-cycle sections of the offset deck at tt, 24 December
   * - The whole conversion still took 4,191 s with the clock-edge corners reduced and a 200 ns
       maximum step, at about 9 ms a Newton iteration
     - Three quarters of the time is the load of the decimator's 2,591 transistors, which ngspice
       evaluates at every iteration although they switch only in the first few nanoseconds after a
       clock edge.
     - The conversion bench sets bypass, which skips a device whose terminal voltages and currents
       moved less than the tolerances since its last evaluation. The same deck then took 3,022 s,
       with 6.0 ms of load an iteration against 9.0, 80,715 timepoints against 81,359 and D 22015
       from BIT 22015; the power read 27.29 against 26.68 uW, 2.3% higher. In dc_transfer bypass
       saved nothing (707 s of load time and 219,272 timepoints against 706 s and 219,181), since every
       device of the analog core moves at every timepoint, so the co-simulated benches keep it
       off.
     - whole conversions at tt, 200 ns step, two edge corners, with and without bypass, and
       dc_transfer at tt with bypass, 24 December, load about 7
   * - A 200 ns maximum step in the whole conversion
     - The bench judges only its word against its own bitstream and the power, so the 50 ns step
       that dc_transfer keeps for the loop's accuracy is not needed there.
     - The conversion bench takes a 200 ns maximum step: 81,359 timepoints against 96,336 at 50 ns
       and 85,466 at 100 ns, every word equal to its bits (22017), and the power 26.68, 26.90 and
       26.85 uW. A 500 ns step saved only 2.4% more (74,502 against 76,310) and read the power 2.6%
       lower, so 200 ns stays.
     - whole conversions at tt, 24 December, load 4 to 8
   * - With the transistor conversion in CI, CI took 317.0 core-minutes of user time against 180
       (58.4 minutes of wall time against 60)
     - The conversion took 58 core-minutes, and the co-simulated runs took about 6.4 ms a timepoint
       against 5.0 ms in the CI run before, though with 11 to 13% fewer timepoints: dc_transfer took
       1,410 to 1,440 s a corner against 1,259 to 1,304 s. Why the timepoints were slower beside the
       conversion's 1.8 GB process was not established.
     - None yet. run_time stays on the pending list with its attempts.
     - CI script on commit 30e7dae, clean clone, 24 December
   * - model_agreement at slow_cold read 0.0572 %FS against 0.05. The transistors read all three inputs
       low (-0.6, 0 and +0.6 V by 14, 9 and 5 words), and tt by 5, 6 and 3
     - A swing-dependent gain was tried first and ruled out: gain_swing_db sits 0.8 dB below gain_db,
       and a lower gain moves -0.6 V up, not down. VREF at the end of each P2 was within 1 uV, ota2's
       80 dB and 0.94 us reproduce the words, and x1' and x2' stay inside their swing. The x1'
       waveform showed a constant step of -55 to -100 uV a cycle that the model lacked.
     - The model adds a step on x1' in every cycle, read at each corner from a new block deck
       (switch_charge.sp: integrator 1 driven by the ideal loop's decisions at 0 V after the reset).
       Run with reltol 1e-5 and Gear integration the deck reads -20 to -33 uV, and at the loop
       benches' default tolerances -66 to -82 uV, so most of the step is the simulator's own charge
       error, which the conversions carry as well. The deck therefore runs at the loop benches'
       tolerances and edges. With the 5 ns clock the model then agreed within 0.0368, 0.0082 and
       0.0041 %FS at slow_cold, tt and fast_hot. With the 0.5 ns clock the step reads -18.3, -23.8
       and -44.1 uV at tt, slow_cold and fast_hot, the transistors read 0 V 3 words high at
       slow_cold in place of 9 low, and the model agrees within 0.0245, 0.0409 and 0.0204 %FS. The
       step now moves the model slightly away from the transistors, by about 2 words.
     - model bench, every corner, 23 December
   * - At slow_cold x1' starts each conversion 3.9 to 10.9 mV below zero (tt -1.0 to +1.4 mV), about 6
       words of the remaining difference
     - Likely a residue of the reset, which the model does not carry. The phases keep running through
       reset, so each reset P2 puts Cs1's charge on the summing nodes, and the small reset switches
       may drain it only in part. Not confirmed.
     - Open. Holding P2 off during reset or widening those switches are the candidates.
     - dc_transfer copy that writes x1', slow_cold, 23 December
   * - At fast_hot one decision at 166 mV went wrong in the second integrating cycle, and integrator 2
       then held x2' near 0.8 V for six cycles
     - From the benches' DC operating point, ota2's common-mode feedback node starts at 1.20 V and
       converges by 0.944 a cycle toward 0.55 V, so it is still 0.17 V off when RSTINT falls after the
       16-cycle hold-off and two reset cycles. The output common mode of integrator 2 falls to 0.13 V
       in the first integrating cycle, below the comparator's input range. The same deck with a
       64-cycle hold-off starts as at tt.
     - Open, and listed as pending.
     - 60-cycle and 110-cycle sections at +0.6 V, fast_hot
   * - The power-up runs at fast_hot gave 6 to 18 wrong decisions a conversion, at up to 362 mV, and
       the first word after the 1 ms ramp read 42 LSB high
     - BIT changed 0.8 to 1 ns before the falling CLK edge crossed mid-supply, 27 times in 274 cycles
       after the 1 us ramp. Mostly the decimator counted the changed value and the DAC used it, but
       after the 1 ms ramp the decimator once counted the old value (weight 246), so D read 22263
       against 22017 from BIT. The clock of this bench comes from a kit buffer through 1 kOhm, with a
       sharper edge than the harness's 5 ns source, whose sections showed no such change. The same
       1 ms run with a 64-cycle hold-off changed BIT 18 times and happened to count every change
       as the DAC used it (error 0 LSB).
     - Open, and listed as pending.
     - make powerup, 1 us and 1 ms ramps, fast_hot
   * - The extracted settling bench refused its 0.8 V step at fast_hot (0.759 V, 5.1% low)
     - The drawn array carries about 43 fF of plate-to-plate wiring beside each 1 pF MIM unit, so
       each Ch1 is about 4.17 pF (170 and 177 fF from summing node to output), while the bench's
       0.5 pF step capacitors carry none. The kit's MIM width offset at cap low also makes the 0.5 pF
       device 0.36% smaller against a 1 pF unit. No junction was involved: the summing nodes stayed
       within 0.25 and 1.72 V, and moving the charge edge left the step at 0.759004 V.
     - 13 fF beside each bench capacitor, half the deficit, so that the step reads 0.821 V on the
       schematic and 0.781 to 0.790 V on the extraction at every corner. The loop's own ratios keep
       their value, because Cs1 carries the same share of wiring as Ch1.
     - settling, fast_hot, extracted and schematic; sampler1 extraction netlist
   * - The schematic step read 0.785 V at slow_cold, 1.9% low
     - The charge edge started 20 ns after the falling CLK edge, before P2 closed (21 ns after it at
       tt, 30 ns at slow_cold). The charge met only Ch1 and the light output, so the summing nodes
       swung from -0.38 to 2.13 V and the outputs from -0.44 to 2.19 V on a 1.62 V supply, and the
       junctions took the missing charge.
     - The charge edges start 40 ns after the falling CLK edge, once P2 has closed at every corner.
       The step then read 0.802 V before the 13 fF were added. The time still counts from the start
       of P2.
     - settling, slow_cold, schematic
   * - The integrator1 configuration judged no extracted settling figure
     - Its bench also held the clock generator, the bias cell and integrator 2, which are not drawn.
     - A bench of the drawn cells alone drives the phases from sources with the clock generator's
       delays and edges at each corner (read from bench/settling.sp on the schematics), feeds IBIAS
       the bias cell's current (0.1285, 0.1027 and 0.1685 uA at tt, slow_cold and fast_hot), and
       loads the outputs with Cs2 and its gates. The two benches agree within 1% on the extraction at
       every corner and on the schematic at slow_cold and fast_hot (table below). On the schematic at tt the
       packet reads 0.676 against 0.756 us, because the last lobe of the whole bench's tail peaks at
       84 uV against a band of 79 uV and the drawn bench's at 62 uV, while the two waveforms differ by
       less than 25 uV.
     - settling, all corners, schematic and extracted, both benches
   * - Both settling benches measure ota1 before its common-mode feedback has converged
     - The operating point leaves ota1's feedback node near 0.9 V, and the switched-capacitor loop
       converges by about 0.92 a cycle, so the node is still at 0.667 V in cycle 10 at tt against
       0.599 V after 48 cycles of reset (0.628 V at slow_cold, 0.568 V at fast_hot and still moving).
       Until then each OTA pushes current into VREF through its output reset switches, which pulls
       VREF to 0.81 V at tt and 0.84 V at fast_hot in the reset cycles and sets the summing nodes'
       common-mode charge low. The whole bench has two OTAs doing so and the drawn bench one, which
       is why their summing nodes differ by 8 mV in cycle 13 at tt. With the feedback node started
       at 0.599 V by .ic in both decks, the two benches read 0.610 and 0.546 us (drawn) and 0.610 and
       0.561 us (whole) at tt on the schematic, and ota1 draws 10.8 uA in cycle 9 instead of 7.9 uA.
     - Open. The committed benches keep the start from the operating point. Which start stands for
       the loop after its 64-cycle hold-off is not settled yet.
     - settling, tt, slow_cold and fast_hot, schematic, 50-cycle reset runs and .ic runs outside
       the committed decks
   * - ota2_noise read a flicker corner of 74 kHz and 771 uV in the band at slow_cold
     - The unbounded common-mode servo of the single-instance deck drove ota2's feedback node to
       -0.54 V, which turned on the open refresh switch and pulled the sink bias below VSS, so the
       operating point settled with both outputs at 0.60 V.
     - The servo is held within the rails in both noise decks, which gives outputs at 0.900 V and
       52.4 uV in the band. ota2_loop, with six instances, found the right point (outputs at 0.900 V).
     - ota2_noise and ota2_loop, slow_cold

The settling figures of the two benches are given below, for the 0.8 V step and the 1.575 V packet.
They come from ``signoff sim signoff/adc.toml settling`` and ``signoff sim signoff/integrator1.toml
settling`` (with ``--schematic`` for the schematic rows) and, for the drawn bench on the extraction,
from ``signoff run signoff/integrator1.toml``, all on 23 December 2026 at a machine load of 3 to 6.5
on 8 cores. The rows without a current are from the ota1 that drew 7.8 uA at tt, and the last two
from the resized ota1 (first-stage loads W 4 L 2, output stage W 11 with ten sinks).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - settle_us
     - tt
     - slow_cold
     - fast_hot
   * - Whole bench, schematic
     - 0.894, 0.756
     - 1.282, 1.218
     - 0.632, 0.461
   * - Drawn bench, schematic
     - 0.893, 0.676
     - 1.281, 1.205
     - 0.628, 0.466
   * - Whole bench, extracted sampler1 and ota1
     - 1.185, 0.929
     - 1.768 (missed), 1.407
     - 0.796, 0.631
   * - Drawn bench, extracted
     - 1.184, 0.927
     - 1.768 (missed), 1.407
     - 0.790, 0.625
   * - Whole bench, extracted, ota1 at 10.8 uA
     - 0.902, 0.692
     - 1.257, 1.152
     - 0.627, 0.394
   * - Drawn bench, extracted, ota1 at 10.8 uA
     - 0.900, 0.666
     - 1.260, 1.112
     - 0.624, 0.403

With the 7.8 uA ota1 the extracted step rang at slow_cold. The output overshot by 155 mV about
0.85 us into P2, against 67 mV on the schematic, and a later lobe of 1.4 mV near 1.6 us left the
158 uV band last, so the row was missed by 0.27 us. The summing nodes' common mode also crept from
0.917 to 0.928 V over the last 0.4 us of P2, where the schematic held 0.919 V (drawn bench,
slow_cold, waveforms saved outside the deck). The resized ota1 settles there in 1.260 us.

The run time of the benches that convert was measured as below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - The whole-ADC conversion with the decimator as its 2,454 kit transistors gave no word at tt
       after 56.5 minutes
     - RSTINT fell at 67.8 us, one cycle earlier than the co-simulated RTL's 71.7 us in the loop
       sections, and rose again after 45 integrating cycles without DONE, as after a reset. The same
       netlist gives every word in the Icarus gate test. The cause was found later in the
       decimator's own runs (section 4): steps across the clock edges longer than a flop's delays.
     - The conversion bench holds corners 0.15 ns apart across both clock edges (section 4). The
       run took 70,784 timepoints (256 a cycle), 5.0 iterations and 47.9 ms a timepoint, 76% of it
       device evaluation, with 2 to 7 other runs on the 8 cores.
     - conversion, tt
   * - Corners from 11 to 29 ns in place of 8 to 32 ns saved 7% of the conversion bench's timepoints
       but no time
     - A 30-cycle section took 7,882 timepoints against 8,483, but 41,273 iterations against 40,442,
       because the longer steps between corners need more Newton iterations each. The section took
       401 s against 404 s.
     - None. The narrower source stays, because it costs no accuracy.
     - 30-cycle sections of the conversion bench, tt
   * - A 100 ns maximum step moved the word of a +0.3 V conversion by 29 LSB
     - The longer step cut the timepoints by 14% and the iterations by 10%, but the integrators lost
       charge accuracy in the long settled stretches of each phase. A 200 ns step stopped the
       co-simulation with a time reversal in the Icarus interface.
     - The maximum step stays at 50 ns. The strobe corners now start at the edge that takes START,
       which gave 7% fewer timepoints and 3.6% fewer iterations with the same word (0 LSB) and no
       wrong decision.
     - co-simulated conversion at +0.3 V, slow_cold, four variants

6. Layout
=========

sampler1 and ota1 are drawn by one klayout.db script, ``make layout``, which reads the device list
and sizes from the two schematics and places each device by its instance name, so that a resize
needs only a rerun. The kit's KLayout device library cannot run here, so the script draws every
device itself from diffusion, poly, implants, wells, contacts and metals, the MIM units from third
metal, capm and fourth metal, and each high-resistance poly resistor as a serpentine of 20 straight
segments of 27 um joined by local interconnect. Every terminal rises on first metal into a channel
with one second-metal track a net, capacitor plates fall into it on third and fourth metal, and each
port is labelled on its track. VSS is the only substrate tap.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 46

   * - Cell
     - Drawn size (um)
     - Area (um2)
     - Arrangement
   * - sampler1
     - 213.9 x 154.4
     - 33,024
     - Two Cs1 and eight Ch1 units in a common-centroid 2 by 5 block inside a ring of 18 dummy units,
       both plates of each dummy on VSS through a fifth-metal ring. One row of switches under the
       channel, and a row of 14 decoupling devices below it.
   * - ota1
     - 201.5 x 107.2
     - 21,611
     - Two rows, each mirrored about its centre. The input pair is an ABBA quad of half-width
       devices with a dummy at each end, the four loads sit as pn, pp, nn, np between dummies, and
       the tail units are interleaved about the mirror's unit device. Capacitors lie in a row above
       the upper channel.

DRC (the kit's KLayout deck of manufacturing rules, sky130A_mr.drc, as signoff runs it, and Magic's
drc(full) style, both run again on commit 3a1c5c2), LVS and extraction pass on both cells, with the
schematics' estimated wire loads left out, since LVS refuses ideal elements. The kit's other KLayout
deck, sky130A.lydrc, run with its front-end rules on (one thread, on commit 3a1c5c2), reports no
licon.15 on either cell. It reports 80 licon.7 on the contacts of ota1's poly resistor heads, 14
licon.12 on sampler1's decoupling devices, 10 um wide, and 39 m3.3ab and 18 m4.5ab as edge pairs
that lie on one line. These were read from the markers' coordinates only and have not been worked
on.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - licon.15 on every gate contact, 80 in ota1 and 46 in sampler1, from sky130A.lydrc with its
       front-end rules on
     - The npc box of the gate strip began at the strip's lower edge, 0.05 um below the contact,
       where the rule asks 0.10 um. signoff's deck has no such rule.
     - npc begins 0.05 um lower, 0.09 um above the diffusion, the least npc-to-gate space.
     - sky130A.lydrc, ota1 and sampler1, commit 3a1c5c2
   * - 500 capm.11 errors on the first sampler1 array
     - Third-metal lane wires passed 0.9 um from the capm of the next unit, and the rule asks 1.34 um
       from unrelated third metal. The dummy tabs sat as close to the row above.
     - Lanes start 1.3 um from each plate and the rows are 3.2 um apart.
     - drc, sampler1
   * - The extracted first integrator settled in 1.02 and 1.88 us at tt, against 0.82 and 0.65 us on
       the schematic
     - ota1 was drawn as one row 386 um long, so cmfb carried 207 fF of wiring, with 56 fF to OUTN and
       37 fF to OUTP, and d1p, d1n, folp and foln each carried 60 to 90 fF against the 10 fF estimates.
     - ota1 in two mirrored rows of 200 um, with empty tracks between the clock, bias and signal
       groups. cmfb fell to 103 fF with 19.7 and 19.4 fF to the outputs, and settling at tt to 1.14
       and 1.43 us.
     - settling, tt, extracted
   * - The summing nodes coupled by 33 fF and the outputs by 29 fF in sampler1
     - Their lane wires ran side by side, 0.5 um apart, over the height of the array.
     - Lane slots 2 um apart and a 0.9 um track pitch, which gave 22 and 18 fF.
     - pex, sampler1

The settling row cannot be judged on the extraction by the sign-off run yet, because its bench also
holds bias, ota2, sampler2 and clockgen, which are not drawn. The table below gives the settling bench
with the extracted sampler1 and ota1 and the other blocks as schematics, from ``signoff run`` on a
configuration equal to the committed one with the wire-load lines removed from copies of the two
schematics, on 23 December 2026 with two cores at a load near 4.6. The three corners took 233 s.
The rows with one cell extracted come from ``signoff sim`` at slow_cold on the same configuration with
the other cell left as its committed schematic, and the last row from
``signoff sim signoff/adc.toml settling --corner slow_cold``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - settling.settle_us, 0.8 V step and 1.575 V packet
     - tt
     - slow_cold
     - fast_hot
   * - Extracted sampler1 and ota1
     - 1.426, 1.139
     - 1.614, 1.674 (missed)
     - no value
   * - Extracted ota1 alone
     - not run
     - 1.440, 1.468
     - not run
   * - Extracted sampler1 alone
     - not run
     - 1.499, 1.438
     - not run
   * - Schematic with wire-load estimates
     - not run
     - 1.331, 1.382
     - not run

At fast_hot the bench stops at its own check, since the extracted 0.8 V step reads 0.759 V, 5.1% low,
against a 5% tolerance. At slow_cold the step reads 0.777 V on the schematic, 0.762 V with sampler1
extracted, 0.787 V with ota1 extracted and 0.766 V with both, so the array's wiring takes about 2% from
the step. Each extracted cell alone still meets the row at slow_cold, and the two together add about
0.3 us to the schematic's settling.

With the W = 4, L = 2 loads, the W = 11 output devices and ten sinks a side, ota1 is 243.2 um by
106.2 um (25,832 um2) by the layout script's report and signoff's ota1.area_um2, and sampler1 is
unchanged at 33,024 um2. The script placed the resized devices and the new sinks with no change of
its own, since it finds each device by its instance name. DRC, LVS and extraction pass in
``signoff run signoff/integrator1.toml --only drc,lvs,pex``, and the planted Ch1 fault is still caught
as lvs:sampler1 by ``--only faults``.

7. Crossings
============

The block benches were run once, outside CI, at four crossings of the sign-off corners. Each keeps
the supply and temperature of a sign-off corner and moves one other axis. ``make crossings`` writes
the configuration into build/ and runs ``signoff sim`` on it. The crossings are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors
     - Capacitors
   * - ss_cold
     - ss
     - 1.62
     - 0
     - typical
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 70
     - typical
     - typical
   * - ss_passives_low
     - ss
     - 1.62
     - 0
     - low
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 70
     - high
     - high

The results below are schematic simulations from ``make crossings`` on the committed blocks, run
with two cores (wall time 7.3 minutes at a load of 4.6 to 5.4). The settling figures are the 0.8 V
step and the 1.575 V packet, and the phase margins are P1 and P2.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ota1_loop.pm_deg
     - 68.8, 57.8
     - 74.7, 63.3
     - 65.9, 56.1
     - 78.2, 66.0
   * - ota1_loop.gain_db
     - 83.4
     - 82.3
     - 83.6
     - 83.5
   * - ota1_loop.gain_swing_db
     - 82.6
     - 81.4
     - 82.7
     - 83.1
   * - ota2_loop.pm_deg
     - 81.0, 55.3
     - 86.8, 61.0
     - 78.4, 54.5
     - 89.7, 63.1
   * - ota2_loop.gain_db
     - 80.3
     - 79.5
     - 80.5
     - 81.2
   * - settling.settle_us
     - 1.098, 1.159
     - no figure (step refused)
     - 1.117, 0.845
     - 0.940, 0.919
   * - startup.start_us, 1 us ramp
     - 2.12
     - 1.40
     - 1.87
     - 0.89
   * - comparator.t_decide_ns
     - 1.86, 2.09
     - 1.23, 1.36
     - 1.86, 2.09
     - 1.03, 1.13
   * - clockgen.nonoverlap_ns
     - 19.8
     - 19.4 to 19.5
     - 15.4
     - 22.9 to 23.1
   * - sampler.charge_error_pct
     - -0.20 to 0.02
     - -0.16 to 0.05
     - -0.21 to 0.02
     - -0.13 to 0.02

Every row is met at the crossings except settling at ff_hot_low, where the bench refuses its own
step (section 2). The first run of the loop benches gave ota2 8.7 degrees at ss_cold and 54.5
degrees with 24.4 dB at ss_passives_low from a false operating point of the bench, which was then
repaired (section 2). The non-overlap of the clock phases leaves the planned 15 to 20 ns at
ff_passives_high (23 ns), where the poly delay resistors are high, and sits at its lower end at
ss_passives_low. No row holds the non-overlap, and the comparator decided every case.

The settling and ota1_loop rows above come from the W = 12 output stage with the 5 ns charge edge.
Rerun with the committed W = 14 stage and the 15 ns edge, settling reads 1.007 and 1.162 us at
ss_cold, 0.650 and 0.812 us at ff_hot_low (step now accepted), 0.780 and 0.905 us at
ss_passives_low and 0.777 and 0.986 us at ff_passives_high. The ota1 phase margin is at least
58.9 degrees and the gain at least 82.3 dB at every crossing.

8. Common-mode start, transfer and offset samples
=================================================

The failures below were met while the common-mode feedback of both OTAs was given its preset start,
the transistor conversions and the model were joined in one transfer bench, and the offset samples
were cut to 64 integrating cycles. Runs were made on 24 December with 3 to 8 other runs on the 8
cores, ota1 and sampler1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - Integrator 1's summing nodes ended the three conversions at 0.946, 0.956 and 0.965 V at tt,
       outside the 0.85 to 0.95 V of the sum_cm_v row
     - ota1's output common mode sat at 0.959 to 0.984 V and pulled the summing nodes through Ch1,
       which conserves the charge of each node. The feedback's P1 reference was vbn, which assumes
       that the sinks carry the stage current, and they do not.
     - A replica reference (next row) in place of vbn.
     - transfer, tt, before the replica
   * - The first replica set ota1's output common mode to 0.71 V, and in reset its sinks pulled the
       pinned outputs and VREF down to 0.869 V
     - The replica's PMOS pair (W 0.55, L 0.5) carried far more current per micrometre than the
       11 um output device (3.8 times at W 0.55, 1.12 times at 5.5, all at L 0.5), so vrep sat at
       0.733 V against the 0.634 V needed.
     - PMOS of W 0.42 and L 1, whose share of the output current is 0.0564, 0.0566 and 0.0555 at
       tt, slow_cold and fast_hot, into a widened diode (W 1.13 L 2 in ota1, W 1.67 L 4 in ota2).
       The output common modes now read 0.904 and 0.900 V at tt.
     - offset copy with node saves, three corners
   * - ota1's output common mode stays 17 mV high at fast_hot (0.917 V) and 6 mV low at slow_cold
     - The replica matches within 0.5 mV at DC, but in operation cmfb settles 4.5 mV off vrep and
       the switched-capacitor equilibrium adds 11.9 mV at fast_hot. Wider PMOS in the feedback's
       cmfb-side gates (0.68 um) changed nothing, so charge injection is not the cause. The cause
       is not found.
     - None yet. The summing nodes and the sum_cm_v row are judged at every corner in transfer.
     - offset copy with node saves, fast_hot and slow_cold
   * - The x2-only read of 64 cycles was 0.154 mV off the whole conversion at tt with no mismatch,
       and up to 1.66 mV off with mismatch
     - The release of RST kicks x1' by up to 37 mV and leaves it about 1.5 mV off zero by the end
       of the first P1. A start error in x1 enters an N-cycle read as 4 x1[0] / (N - 1). With
       mismatch, the second integrator also has a constant step error of a few mV a cycle in x2'
       (ota2's offset), which enters as 8 e2 / (N - 1).
     - The read takes x1' and x2' at the end of the first P1 and x1' one cycle before the end,
       solves the input and the second integrator's step error, and carries both to the reading of
       a 256-cycle conversion. It agrees with whole conversions within 0.05 mV of their words and
       0.02 mV of their words plus residue (nominal and mismatch samples 1, 2, 5 and 10).
     - offset at tt, whole and 64-cycle, five seeds
   * - A read of x1' at the strobe would have cost 0.42 mV at 64 cycles
     - x1' moves by 6.7 mV within each P1 before it settles.
     - Every read of x1' is taken at the end of P1, just before the falling CLK edge.
     - offset at tt, 64-cycle
   * - The 64-cycle offset read gave 16.2 mV in mismatch sample 1 at tt, against 5.46 mV for the
       whole conversion of the same sample (5.42 mV read from its residue)
     - Read over 64, 128 and 256 cycles, integrator 1's input offset came out 13.7, 5.2 and 2.4 mV,
       so the loop did not hold the constant offset that the read assumes. The same tree carried the
       reset release latch of section 9, which raised RST in mid-conversion at tt.
     - The offset samples run whole conversions, read from their decisions and the start and final
       states of both integrators over all 256 cycles. transfer still prints the 64-cycle read of its
       0 V conversion against the whole read as a record (offset_agreement_mv).
     - offset, tt, samples 1 and 2, whole and 64-cycle, CI attempt on commit b042c14
   * - The whole-conversion offset samples took 118.0 core-minutes of the 160 that CI may take
     - Each sample ran 278 cycles for a figure that the first 64 integrating cycles already give.
     - The ten whole conversions of the CI run on commit adf0375, which has no release latch, were
       read again over their first 64 and 128 cycles. Every sample agreed with its own 256-cycle
       read within 0.03 mV (0.062 against 0.085 mV in sample 1, -3.407 against -3.396 mV in sample
       10), so the mid-conversion reset of the row above was the cause. The samples run 64 cycles
       again, and the row offset_agreement holds transfer's 64-cycle read of its 0 V conversion
       within 0.1 mV of the whole read at every corner (0.024, 0.017 and 0.035 mV in that run).
     - offset waveforms of the CI run on commit adf0375, read by ``bench.measure offset``

9. Decision timing, reset release and the decimator
===================================================

The decimator now counts each decision on the next rising CLK edge and derives the weight 257 - k
from its cycle count, without acc1. The failures below were met on the way. Runs were made on
24 December with 3 to 8 other runs on the 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - The falling-edge design read BIT 0.78 ns before the sampling clock at tt and 0.79 to 0.81 ns
       at fast_hot, the race of the built converter's review
     - ngspice stepped about 1 ns across the falling CLK edge, and the comparator's latch flipped
       inside that step. With corners 0.5 ns apart across each CLK edge, BIT stayed within 3 mV
       through the falling edge at fast_hot.
     - Each decision is counted on the next rising edge, where it has been held for a cycle. The
       bit_timing bench holds corners across both edges and prints the clearance from the sampling
       edge to the strobe (13.3 ns at fast_hot).
     - bit_timing, three corners, before and after
   * - make powerup at fast_hot gave 8 decisions against x2' of +170 to +357 mV and a first word
       1 LSB off
     - BIT changed about 1.9 us after the strobe, at the falling CLK edge, inside one long step.
     - Corners 0.5 ns apart across the falling CLK edge in bench/powerup.sp. The same run then read
       0 LSB and no wrong decision (1,008 s, 119,788 timepoints).
     - powerup_1us, fast_hot
   * - bit_timing left BIT stuck high with no corners in the strobe window
     - The comparator's regeneration fell inside one step.
     - Corners 8 to 34 ns after each rising edge.
     - bit_timing, tt
   * - A measure with td that starts inside a step found the crossing early in that step
     - ngspice interpolates the crossing from the step that holds td.
     - Each search restarts 1 ns past the last crossing.
     - bit_timing, tt
   * - The decimator's transistor netlist alone read 22,217 against 22,187, first wrong at decision 1
       (acc2 515 for 513), then single-bit errors of 2 to 128
     - BIT's 5 ns ramp 20 ns after the edge fell inside one step of about 1.18 ns, in which the master
       latch of an acc2 flip-flop changed state with its clock steady and its D not yet moved. That
       is a numerical jump. The whole conversion counted right because its strobe aid keeps the steps
       near 0.3 ns where BIT changes.
     - Corners 1 ns apart from 19 to 27 ns after every rising edge in flow/netlist_check.sp. The
       rerun counted every step right and read 22,187 (3,687 s, 95,786 timepoints).
     - ``make netlist-check``, tt, with acc2 listed at every counting edge
   * - The reset release latch and its buffers followed P2D by only 0.65 ns at tt
     - The latch and buffer delays alone.
     - A copy of P2D delayed by the bottom-plate RC opens the window, 2.28, 4.56 and 1.69 ns after
       P2D at tt, slow_cold and fast_hot.
     - clockgen, three corners
   * - With the release latch, transfer at tt read inl 37.7 LSB, offset 17.4 mV and code errors of
       30 and 53 LSB
     - RST rose in mid-conversion with RSTINT low throughout, in cycle 162 of the -0.6 V conversion
       and in cycles of the 0 V one, so both integrators were reset inside a conversion. It began
       about 15 ns after a falling CLK edge, where ngspice steps about 1 ns, and was not seen at
       slow_cold or fast_hot.
       Whether the latch's node jumped numerically or the window glitched was not found.
     - The latch is taken out and RST follows RSTINT directly again, so the reset still ends before
       P2D falls (pending row reset_release).
     - transfer, tt, CI attempt on commit b042c14
   * - The cosimulation check deck read 11,832 against 18,382
     - It kept a hold-off of 16 while the RTL had 64, and its edges were off by two.
     - The deck takes the RTL's hold-off, which ``make cosim-check`` checks.
     - ``make cosim-check``
   * - The testbench never checked the word of b[255] alone
     - A reset came before the mid-cycle check of that case.
     - One more cycle before the reset, so a lost last decision fails (D 0 against 2).
     - logic, Icarus
   * - Transfer at fast_hot made 3 decisions of 768 against the sign of x2', at -7.6, +3.4 and
       +2.9 mV
     - ngspice crossed the strobe's edge and the start of the regeneration in steps of 0.12 to
       0.28 ns, and the latch settled on the wrong side. The run's deck, resumed from the same state
       at 1,242.16, 2,288.67 and 2,304.18 us with corners 25 ps apart, decided all three right,
       and the kickback drove x2' away from zero, to -14.7, +10.7 and +10.2 mV.
     - None kept (next row). The nine corners 1 ns apart stay, and the row stays pending. With them,
       a corner 0.2 ns into the CLK edge and four corners 0.15 ns apart around the strobe, the deck
       resumed at 1,242.16 us decided the first one right too, but that window has not run whole.
     - transfer, fast_hot, CI run on commit adf0375, and its deck resumed twice
   * - With a corner 0.2 ns into each rising CLK edge and seven corners from 1 ns before to 0.65 ns
       after the first strobe, transfer made 2 wrong decisions at fast_hot (-2.5 and +3.5 mV), 23 at
       tt and 20 at slow_cold (up to 216 mV from zero)
     - The clock generator's simulated timing moves with the steps before the strobe. The strobe
       came up to 2.4 ns early at fast_hot, 3.3 ns at tt and 4.3 ns at slow_cold in one cycle of
       nine to five, outside the new corners, and was crossed in steps of 0.7 to 4.5 ns. The edge
       corner did not hold every edge either (0.77 ns at worst). In the CI run the early strobes,
       up to 0.9 ns early in 103 cycles, were those with a step of 0.4 to 0.75 ns across the edge.
     - Taken out. The window stays from 3 ns before to 5 ns after the first strobe. The runs took
       175,631, 176,463 and 172,160 timepoints against 181,786, 181,758 and 180,556 at fast_hot,
       tt and slow_cold (3 to 5% fewer).
     - transfer at every corner on commit 918f9d5, beside 5 to 8 other runs
   * - The conversion bench took 58.1 minutes against the 35-minute target, with 14% fewer timepoints
     - The 16-cycle hold-off and the decimator without acc1 cut the timepoints from 76,310 to 65,970,
       but each cost 52.9 ms under CI's load against 45.6 ms before. It ran at a load of 8 to 9 for
       its first 35 minutes.
     - None yet. The run time stays on the pending list.
     - conversion, tt, CI run on commit adf0375
   * - RST fell 2.1 ns before P2D at tt, 2.5 ns at slow_cold and 1.8 ns at fast_hot, so the reset
       did not end in the P2 state
     - RSTINT was buffered straight into RST and RSTB. It falls about 1 ns after the rising CLK edge,
       while P2D falls through the phase chain and the bottom-plate delay.
     - A set-dominant hold, one sky130_fd_sc_hd__a21o_1 with its output on A1, RSTINT on B1 and P2D
       through a copy of the bottom-plate RC on A2, drives the RST and RSTB buffers. Every node of it
       is driven, and in a conversion its low output holds the pull-down off. RST and RSTB now change
       1.72 to 1.85 ns after P2D and P2DB at fast_hot, 2.42 to 2.53 ns at tt and 3.65 to 3.89 ns at
       slow_cold, and reach their rails 9.8, 12.7 and 17.1 ns before P1 rises. In transfer RST rose in
       no conversion and no decision was wrong, with inl 0.33 LSB and offset -0.11 mV at tt and
       0.84 LSB and -0.44 mV at slow_cold. x1' started the tt conversions at +0.97, -0.57 and
       +1.79 mV, no closer to zero than the 1.4 mV of the direct release.
     - clockgen at tt, slow_cold and fast_hot, and transfer at tt and slow_cold, on commit bf1e6e6
   * - clockgen showed RSTB rising 0.22 ns after RST fell at tt, with 0.12 V of ringing below VSS
     - ngspice crossed the release in steps of 0.5 ns, so the hold, RST and RSTB all moved within one
       step and each crossing was interpolated across it.
     - Flat pulses put a corner every 50 ps from 1 to 17 ns after the release edge and for 4 ns after
       the set edge. RSTB now follows RST by 0.036 ns at tt, 0.093 ns at slow_cold and 0.036 ns at
       fast_hot.
     - clockgen, tt
   * - At fast_hot the stimulus flip-flop of clockgen changed state as each of its latches closed.
       RSTINT fell at the first rising edge with D low, and from 10.7 us it was high through every
       low phase of CLK, with RST following it.
     - Not found. At tt and slow_cold the same flip-flop holds its state from the release to the
       set. It looks like the numerical jumps of kit latches met earlier in this section.
     - RSTINT comes right at the release edge (9/4 periods) and the set edge (37/4 periods), so the
       margins are still read there. The bench does not check RST between the two, since transfer
       counts the glitches with the decimator co-simulated. Its i_avg_ua at fast_hot (1.08 uA)
       includes the toggling reset.
     - clockgen, fast_hot
   * - With the hold, x1' still starts the slow_cold conversions at -9.35, -9.75 and +5.34 mV (inputs
       -0.6, 0 and +0.6 V), as it did before
     - x1' already reads -9.68 mV 100 ns before the release edge of the -0.6 V conversion, with RST
       high, and settles back to -9.39 mV 500 ns after it. The offset is therefore the state that the
       reset itself holds while the phases run through it, not the order of the release. Why the
       reset switches hold x1' there at slow_cold was not found.
     - None yet. The start state stays on the pending list (reset_state).
     - transfer, slow_cold, on commit bf1e6e6
   * - In transfer at slow_cold, RST fell 7.7 ns after the CLK edge in the -0.6 V conversion and 6.2 ns
       in the 0 V one
     - The co-simulated loop steps about 1 ns across the release, and 0.7 to 1.4 ns across the CLK
       edge, so the phase chain and the hold are integrated coarsely there. P2D is not saved in
       transfer, so the order of RST and P2D inside the loop is shown by clockgen alone.
     - None. No reset glitch and no wrong decision followed.
     - transfer, slow_cold, on commit bf1e6e6
   * - Transfer at fast_hot still made 2 decisions of 768 against the sign of x2' (+2.7 and -3.6 mV)
       in the CI run on commit d8171d0
     - The latch's difference grows as exp(t/tau) in the regeneration, and ngspice stepped 0.1 to
       0.45 ns there. An implicit step longer than about 2 tau turns the sign of a growing mode, since
       the trapezoidal factor (1 + h/2tau) / (1 - h/2tau) is then negative. In a copy of the
       comparator strobed by a kit inverter at fast_hot, outp - outm went -30, -116 and +1,155 mV in
       steps of 0.08 and 0.15 ns with -2.2 mV at the input. The step control weighs each node's error against that node's own
       charge near VDD, so a difference of a few millivolts escaped it.
     - The loop decks (transfer, offset, conversion, bit_timing, powerup) copy outp - outm onto
       100 pF through a controlled source that loads no node, so the step control follows the
       difference itself. The comparator copy then decided three sets of 120 inputs of 0.3 to 8 mV
       right at each corner, where 0 to 69 of 120 went wrong without it. A longer comparator tail
       (L of 0.5, 1, 2 and 4 um) was tried first and gave 0 to 96 wrong of 120 with no trend, so the
       comparator is unchanged. Transfer made no wrong decision at any corner, with 4 to 6% more
       timepoints (219,981 to 223,447 against 211,293 to 211,507) and conversion errors of at most
       2 LSB, as in the CI run (inl 0.25, 0.59 and 0.25 LSB at tt, slow_cold and fast_hot against
       0.17, 0.08 and 0.08). make powerup at fast_hot read
       the first word 0 LSB off after both ramps with no wrong decision. bit_timing read the same
       margins within 0.07 ns.
     - comparator copy at the loop decks' settings, 120 cycles a run, every corner (deck not kept);
       transfer and bit_timing at every corner and powerup_1us and powerup_1ms at fast_hot on commit
       e95a14a, beside 5 to 8 other runs

10. Run time
============

The CI run on commit adf0375 took 298.7 core-minutes against 160, and its transistor conversion 58.1
minutes against 35. The trials below look for the cost of each run in the solver settings, the time
step and the logic. Each compares the same section of a deck, so the iterations and timepoints can be
compared directly while the seconds carry the load of the other runs on the 8 cores (2 to 9 on 24
December). The conversion sections run 60 integrating cycles of the +0.3 V conversion at tt, and the
offset sections the 64-cycle offset run of mismatch sample 1, with ota1 and sampler1 extracted and
the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Run
   * - The co-simulated decks used the Sparse solver
     - The decks had never been timed with KLU, which had been about 10% faster on the whole ADC.
     - ``.options klu`` in transfer and offset. The offset section took 124 s against 144 s with
       the same 22,167 timepoints and the same read (1.3729 mV), and transfer at tt read every figure
       of the CI run again (offset -0.1103 mV, inl 0.251 LSB) with its conversions in 1,393 s
       against 1,975 s.
     - offset sections, Sparse and KLU side by side; transfer, tt
   * - A 200 ns maximum step in transfer stopped at the second conversion's START with time
       reversals in the Icarus interface
     - ngspice rejected steps of up to 1 ns after the co-simulated logic had taken them. The offset
       section with 200 ns had 17% fewer timepoints but took only 10% less time and moved the read
       by 0.016 mV.
     - The co-simulated decks keep 50 ns.
     - transfer, tt, stopped; offset sections, 50 and 200 ns
   * - Gear integration cost more
     - The offset section took 32,647 timepoints against 22,167, and the conversion section ran at
       two thirds of the baseline's speed.
     - Trapezoidal integration stays.
     - offset and conversion sections
   * - Without the strobe aid the conversion section took 20% fewer timepoints, but the loop went
       wrong
     - ngspice stepped over the comparator's regeneration, and x2' drifted up to 0.9 V from the
       baseline's within 55 cycles, with the power 6% high.
     - The strobe aid stays in every loop deck.
     - conversion sections, with and without the aid
   * - A decimator with BIT tied low took as long as the real one
     - The adder's switching when BIT changes near the strobe is not the cost (73,520 iterations
       against 74,938). The cost is the evaluation of the decimator's transistors at every
       iteration.
     - None in the logic.
     - conversion sections
   * - A looser reltol in the conversion bench
     - reltol 2e-3 and 5e-3 took 17% and 33% off the iterations, but x2' reached 0.41 and 0.26 V
       against 0.20 V, so the loop's charge was no longer kept.
     - Not used.
     - conversion sections
   * - xtrtol 30 in the co-simulated decks stopped transfer at slow_cold
     - It took 20% off the iterations of the offset section and moved its read by 0.006 mV, but
       transfer at slow_cold met too many iterations without convergence at the end of its first
       conversion (1.0717 ms), with time reversals in the Icarus interface.
     - The co-simulated decks keep xtrtol 7.
     - offset sections, xtrtol 7, 14 and 30; transfer, slow_cold, stopped
   * - trtol in the conversion bench
     - trtol 14 and 30 in place of 7 took 16% and 30% off the iterations (62,583 and 52,372 against
       74,938), chgtol 1e-13 took 19%. With trtol 30 the ones density (37 of 55), x2' within 0.22 V
       and the power (27.93 against 28.28 uW) stayed with the baseline, since the clock edges, the
       phases and the strobe keep their corners.
     - The conversion bench took trtol 30 for the next row.
     - conversion sections
   * - With trtol 30 the whole conversion read D = 33,651 against 22,016 from its own bitstream
     - The longer steps let the decimator's kit latches jump, as in the netlist check of section 9,
       so the transistor decimator miscounted while the modulator's bitstream stayed right. The run
       took 2,326 s and 39,980 timepoints against 3,487 s and 65,970.
     - The conversion bench is back to trtol 7. The loose step serves the modulator but not the
       decimator, whose latches need the short steps.
     - conversion, tt, CI run under taskset -c 0,1 on commit f348d71
   * - The CI run under ``taskset -c 0,1`` was stopped after 85.7 minutes, before its block benches,
       the flow and the faults
     - signoff gave its two workers transfer at tt and slow_cold first, so the conversion bench
       started only after 35 minutes. transfer took 105.6 core-minutes (7.8 ms a timepoint beside
       two to six other runs on the other cores), the conversion 38.8 minutes, the ten offset samples
       19.8 core-minutes. With the conversion failed (row above), the run was stopped to free the
       cores for the 8-core CI run of the final tree.
     - None. The two-core run stays on the pending list (run_time).
     - CI under ``taskset -c 0,1``, clean clone of commit f348d71
   * - The CI run under ``taskset -c 0,1`` took 97.3 minutes (5,840 s) and 191.7 core-minutes
     - It passed (rc 0, SIGNOFF OPEN with decision_errors the one open row, faults 5 of 5). signoff
       gave its two workers transfer at tt and slow_cold first and started the conversion bench
       34 minutes into the run, so the conversion (53.4 minutes) set the wall time, and the block
       benches and the faults took the last 10 minutes. transfer took 92.6 core-minutes, the ten
       offset samples 23.1 and the faults 3.5 minutes. Three to eight runs of other work shared the other six cores. The run meets the
       100-minute target with 2.7 minutes to spare, and a machine slower by a few percent would miss
       it.
     - None. The 45-minute and 160-core-minute targets of the 8-core run stay on the pending list.
     - CI under ``taskset -c 0,1``, clean clone of commit 0900b36, 25 December
   * - The latch monitor of the loop decks added timepoints
     - The capacitor that follows the latch's difference holds the step short in each regeneration.
       transfer took 219,981 to 223,447 timepoints a corner against 211,293 to 211,507, and the
       conversion bench 68,435 against 66,533 (54.1 minutes beside three to five other runs).
     - None. It is the price of decisions that do not turn sign inside a step (section 9).
     - transfer at every corner and conversion at tt on commit e95a14a
