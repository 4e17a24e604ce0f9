==================================
lorsig ADC: design review findings
==================================

1. Scope
========

The architecture plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan at the typical corner, at the limits and mode changes, and against its
budgets, and reported only faults that they could show with a failing case. The plan was then fixed. A
second reading of the plan and the specification added case R1, which nothing had simulated when it was
found, and the first logic and loop runs found R2 and R3. Every later change of the architecture is reviewed in the same way. The first cut and the
shortened hold-off were (sections 3 and 4), and so were the built converter and its preset
common-mode start (sections 5 and 6).

2. Findings
===========

The table below gives each failing case, its severity, the fix taken into the design and the test or run
that covers it. A finding whose test is not built yet is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The DAC levels (VREF and VSS) have a 0.45 V common mode and the summing nodes have no DC path. With
       the Cs1 top plates tied to VREF in P1, each P2 moves the summing node 18% of the way to 0.45 V, so
       it reaches 0.51 V after ten cycles. The input pair's tail leaves saturation at tt and the pair is
       starved at slow_cold. Integrator 2 drifts to 0.75 V through Cd2.
     - high
     - In P1 the top plates of each pair (Cs1, Cs2, Cd2) are shorted to each other and float, so the
       common-mode charge of each pair is conserved. The reset cycles set the summing nodes to VREF.
     - transfer prints sum_cm_v for both integrators at the last cycle of every conversion, at every
       corner, and the row sum_cm_v holds it within 0.85 to 0.95 V. The OTA loop benches bias the
       inputs at 0.9 V.
   * - DR2
     - An ordinary NMOS follower in the Miller buffer needs about 0.65 V from gate to the sink's rail at
       slow_cold, so it stops below an output of 0.65 V while integrator 1 reaches 0.56 V at 0.6 V
       input. Without the buffer current the OTA is uncompensated.
     - high
     - The follower is a wide nfet_01v8_lvt or a native device, with Vgs plus the sink's saturation
       voltage at most 0.45 V at slow_cold with the burst.
     - ota1_loop and ota2_loop print pm_swing_deg with the output held at each end of its swing, at every
       corner. transfer converts at -0.6 and +0.6 V at slow_cold.
   * - DR3
     - In weak inversion the first stage slews at only 2 pi GBW 2 n UT, and the follower's output
       resistance with Cc places a zero near 0.67 GBW. The resulting doublet settles in about 1.8 us at tt
       and 2.6 us at slow_cold against 1.5 us, while the phase margin still reads 85 degrees.
     - high
     - GBW of about 3 MHz at tt and at least 2.5 MHz at slow_cold, 2 V/us differential slew, follower
       idle gm at least twice that of the input pair.
     - settling row at every corner. The bench injects an 0.8 V differential output step through bench
       capacitors on the summing nodes and also runs the largest loop packet (1.575 V through Cs1).
   * - DR4
     - The comparator is strobed about 20 ns after the rising CLK edge. A decimator that registers BIT on
       that edge counts each decision one cycle late, which moves the word at 0 V by up to 21 LSB and
       stays inside the conversion and offset limits. A non-blocking acc2 <= acc2 + acc1 does the same.
     - high
     - BIT was first registered on the falling CLK edge, which RB1 found to be the comparator's own
       reset edge. Each decision is now counted on the next rising CLK edge, with the weight 257 - k
       from the cycle count, and D loads the last decision on its own edge.
     - The Icarus testbench changes BIT 20 ns after each rising edge and checks one-hot streams
       (b[0] gives 257, b[255] gives 2) and all ones (33152). The conversion bench prints word_error, the
       word against the decimation of its own BIT waveform (row conversion_typical).
   * - DR5
     - START accepted right after RST_N gives two reset cycles (7.75 us) while the bias may take 20 us to
       start, so the first cycles run with starved OTAs and the word moves by 55 LSB. With START held high
       DONE never falls, so a host that waits for an edge reads only the first word.
     - medium
     - RSTINT stays high for a hold-off after RST_N (64 cycles, now 16 with the preset common-mode
       start of RB3), and a START in it is kept (FC12). D holds its word until the next is loaded, and
       START during a conversion is ignored.
     - Icarus testbench cases for START held high, START during a conversion, RST_N at an arbitrary
       cycle and the hold-off. The power-up conversions at slow_cold and fast_hot with 1 us and 1 ms
       ramps are ``make powerup``.
   * - DR6
     - With 36 ms a timepoint for the decimator as transistors and 200 to 300 timepoints a cycle, the
       conversion bench takes 30 to 55 minutes on one core, and CI takes about an hour.
     - medium
     - The conversion bench uses one clock chain, a maximum step of 50 ns and saves only the nets that it
       measures. Planted faults aim at short benches.
     - The README records the timepoints per cycle, the time per timepoint and the wall time of the
       conversion bench and of the CI run.
   * - DR7
     - The plan's state and quantization figures came from a coarse sweep. A dense one gives larger
       states, and integrator 2 would swing 0.42 V per side at full scale, leaving 0.30 V at 1.62 V.
     - low
     - Figures corrected, and x2 scaled by 0.4 (Ch2 of five units), which brings integrator 2 to 0.34 V.
     - The model prints the state maxima of a dense sweep and of the sine record. The model is not built
       yet and is on the pending list.
   * - R1
     - The plan gave DONE two definitions. If an accepted START clears DONE, back-to-back conversions set
       and clear it on the same edge and the host may never see it. If DONE falls only for the two reset
       cycles, a single conversion raises it again after two cycles while D still holds the previous
       channel's word, which the host stores as the new one.
     - high
     - DONE rises only when a new word is loaded into D. A START accepted from idle clears it at once. In
       back-to-back conversions it stays high through the two reset cycles of the next conversion and
       then falls, so every word gives exactly one rising edge.
     - Icarus testbench cases for a single conversion after idle and for START held high, each checking
       the DONE sequence and one rising edge per word.
   * - R2
     - The recurrence of the plan, acc1 <= acc1 + BIT and acc2 <= acc2 + acc1 + BIT with the old acc1,
       gives decision k the weight 256 - k. b[0] alone then reads 256 instead of 257 and all ones
       32896 instead of 33152. Found when the Icarus testbench first ran.
     - high
     - acc2 adds the updated acc1 plus BIT, which gives every decision the weight 257 - k of the
       transfer equation.
     - Icarus testbench one-hot and all-ones cases (row logic_bench).
   * - R3
     - A comparator decision that resolves after CLK falls changes BIT in P2. The decimator has then
       counted the old decision while the DAC applies the new one, and the word moves by the weight of
       that cycle. The first run of the transistor conversions at tt read 34 LSB of nonlinearity and a code error of
       51 LSB at +0.6 V from such cycles.
     - high
     - The comparator ends in a latch that is transparent only while the strobe is high, so BIT is
       frozen through P2 and the DAC and the count use one decision.
     - transfer rows inl, conversion and offset at every corner, and conversion.word_error.

One point raised in the review was found not to be a fault. A bench that prints a figure for two phases or
two ramps is judged on both values, so the worse one is never lost.

3. Review of the first cut
==========================

The first build of the whole ADC was read as netlists, benches and waveforms, and its CI run and a
12-cycle section of the whole-ADC conversion were repeated in a clean clone. The findings are listed below
with the test or run that now covers each, or the pending row where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The whole-ADC conversion with the decimator as transistors took about 80 minutes on one idle
       core (300 timepoints a cycle at 48 ms), so it could not run in CI and the rows conversion_typical
       and power stayed unmeasured.
     - high
     - The timing aid of the bench harness was tied to the clock and narrowed, the hold-off shortened
       to 16 cycles and then restored to 64, and the accumulators' asynchronous reset removed (R4 to
       R8). The transistor decimator then needed help across its clock edges to count right. The
       benches' clock has 0.5 ns edges, the transistor conversion has one corner 0.2 ns into every
       rising edge, a 200 ns maximum step and bypass, and every loop bench narrows its strobe window
       to nine corners around the first strobe's delay (design notes, sections 4 and 5).
     - The conversion bench in signoff/adc.toml, rows conversion_typical and power in every CI run.
       The 35-minute target and CI's core-time budget are still missed (pending row run_time). The
       README records timepoints a cycle, time a timepoint, the bench's run time and CI's wall and
       core time.
   * - FC2
     - The timing source of the harness repeated every 3,876 ns against a clock period of 3,875.97 ns,
       so it drifted 18 ns off the strobe by the third conversion. At slow_cold the +0.6 V conversion
       read 19.6 mV high (inl 29 LSB).
     - high
     - Every timing aid is tied to the clock period by expression. The conversion benches print
       decision_errors, the count of decisions against the sign of x2' at the strobe.
     - Rows inl, gain_error and conversion at slow_cold. Row decision_errors of the project's own at
       every corner in transfer. The conversion bench prints the same count at tt as a record.
   * - FC3
     - The ten offset samples read up to +11.86 mV, mostly through the drifting timing aid. With it
       fixed they read -5.07 to +2.92 mV. The largest term left was ota1's first-stage loads, whose
       cross-coupled pair equalled the diodes.
     - medium
     - ota1's first-stage loads are W 4 L 2, four times the area at the same W/L, with 82.8 dB of
       gain at slow_cold. The cross-coupled pair stays equal to the diodes (pending row fc3_loads).
     - Row offset_mismatch (ten fixed-seed samples, extracted).
   * - FC4
     - Kit devices copied with m= share one mismatch draw, so the mismatch run did not see the OTA
       tails, sinks, the bias cell's K device or the VREF decoupling vary.
     - medium
     - Every such device is drawn as separate instances.
     - Row offset_mismatch.
   * - FC5
     - ota1 drew 8.6 uA at tt against its 4.9 uA budget, and nothing measured the whole ADC's power.
     - medium
     - Power is measured by the conversion bench. The extracted settling at slow_cold needed more
       ota1 current, not less (10.8 uA at tt).
     - Rows power and power_stretch, pending with the conversion bench.
   * - FC6
     - The README's command for the main job ran for over an hour.
     - medium
     - ``make convert`` converts one input at tt with the decimator co-simulated and prints the word,
       the code and the input in volts. The transistor-decimator run stays ``make conversion``.
     - README, run as a new user would.
   * - FC7
     - RST_N is released into the decimator's registers with no synchronizer.
     - medium
     - Asynchronous assertion and release through two flops.
     - Icarus testbench with releases at six phases of CLK (logic_bench, logic_reset).
   * - FC8
     - The run-time levers alone cannot reach 30 minutes for the conversion bench, and the model bench
       and the faults add to CI.
     - high
     - The target is 35 minutes for the bench (30 as the aim), CI within 60 minutes of wall time and
       180 core-minutes, and the 30-minute CI aim is recorded as missed because of that run.
     - README run-time record.
   * - FC9
     - A fault aimed at sndr or model_agreement reruns the model bench at every corner, and a
       finite-gain slip does not move model_agreement.
     - medium
     - The model-moving fault is caught on a short row, and its move of sndr_db is recorded once.
     - Fault tests/faults/ota1_short_input_pair.patch caught by ota1_gain. Its model figures are in
       the design notes (section 2).
   * - FC10
     - Once ota1 and sampler1 are drawn, a fault patched into their schematics changes nothing that is
       simulated.
     - high
     - A circuit fault sits in a block that stays schematic (ota2), the layout fault patches the
       layout script, and the fault of ota1 patches the schematic that the layout script reads. Both
       of the latter rebuild the layout.
     - Faults check of signoff/adc.toml and signoff/integrator1.toml.
   * - FC11
     - The hold-off counts from the release of RST_N, so a release during a 1 ms supply ramp ends the
       hold-off with VDD near 0.4 V.
     - high
     - RST_N is held low until VDD is within range, as the SoC's power-on reset does. The power-up run
       releases it at 90% of VDD.
     - ``make powerup``, recorded in the design notes, and the pin timing of the datasheet.
   * - FC12
     - A START pulsed during the hold-off is ignored and DONE never rises.
     - medium
     - A START during the hold-off is remembered and starts the first conversion when it ends.
     - Icarus cases with START in the hold-off and in the synchronizer's cycles (logic_bench).

4. Review of the shortened hold-off
===================================

The hold-off was cut from 64 to 16 cycles, and the accumulators acc1 and acc2 lost their asynchronous
reset, to shorten the whole-ADC conversion. The change was reviewed before it was made by a reviewer who
had no part in it. It worked the common-mode feedback's convergence, the bias start-up, unknown outputs,
RST_N at any phase and the run-time arithmetic, with one power-up run of two modulators at slow_cold
(1 us ramp, released after 16 and 64 cycles) and synthesis and Icarus runs of the changed RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - The accumulators are clocked on the falling edge, and the kit has no falling-edge flip-flop
       without reset. Each of the 25 registers was mapped to a dfxtp_1 with its own clkinv_1, which gave
       2,537 transistors against 2,532 before.
     - high
     - The clock inverters are merged after mapping, so the 25 registers share one inverted clock.
       The flow is rerun on the new netlist.
     - A test bounds the kit-ordered netlist's transistor count. Gate-level testbench, rows flow_drc,
       flow_slack_slow and flow_slack_fast.
   * - R5
     - With the shorter hold-off alone the conversion bench still takes about 37 minutes at 167
       timepoints a cycle and 48 ms a timepoint. Removing the reset from the accumulators saves about
       2% of the time, not the 15 to 20% that the plan gave this lever.
     - high
     - The remaining time is taken from the timepoints a cycle of the timing aid that replaces the
       harness's flat source, and the bench's time is stated only as measured.
     - The conversion bench at tt, with its run time and load in the README.
   * - R6
     - With the hold-off at 16 cycles the Icarus testbench's START at cycles 20 to 25 was no longer
       inside the hold-off, so it was accepted and the bench failed. Its reset-in-hold-off case then fell
       into integration.
     - medium
     - The hold-off length is a module parameter that the testbench reads. START is pulsed inside the
       hold-off, the first accepted START is checked at the edge after it, and the reset case sits at
       half the hold-off.
     - Rows logic_bench and logic_reset, and the gate-level testbench.
   * - R7
     - No bench exercised the shortest reset after power-up, 18 cycles of RSTINT with START held high.
       In the review run at slow_cold the common-mode feedback of ota1 converged by 0.83 a cycle and that
       of ota2 by 0.87, and they were 1.4 mV and 11 mV from their final values at release. At fast_hot
       the low MIM corner is estimated to leave 6% and 14% of the initial error.
     - medium
     - Every bench's first START follows the hold-off. The power-up run holds START high from the
       release at slow_cold and fast_hot with 1 us and 1 ms ramps, and prints both feedback nodes'
       offsets at release and the first word's error.
     - ``make powerup``, recorded, and the first conversion of transfer at every corner.
   * - R8
     - The design notes gave 0.92 a cycle for ota1's common-mode feedback, which would leave 22% of the
       initial error after 18 cycles. The run at slow_cold gives 0.83 and 0.87.
     - low
     - The measured factor of each OTA at each corner is recorded with its run.
     - ``make powerup``, recorded in the design notes.

5. Review of the built converter
================================

With every row met in the CI run on commit 30e7dae, the built converter was read as netlists, layout
and run records, and its CI was rerun in a clean clone on a second machine. The findings and what now
covers each are below. RB5 to RB8 and RB14 concern the drawing of the first integrator and its output
stage, which are not rebuilt yet, so each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB1
     - BIT was counted on the falling CLK edge, which is the comparator's own reset edge. At fast_hot
       with CLK from a kit buffer, BIT changed 0.8 to 1 ns before that edge, with 6 to 18 wrong
       decisions a conversion and a first word 42 LSB off. The co-simulated benches sample at the CLK
       crossing and never show the order of the kit cells.
     - high
     - Each decision is counted on the next rising CLK edge, where it has been held through P2, and
       D loads the last decision on its own edge.
     - bit_timing bench (comparator, clock generator and the decimator's clock path and BIT registers
       as kit transistors, CLK from a kit buffer) with rows bit_setup, bit_hold and
       bit_strobe_clearance at every corner, and the fault count_falling_edge.patch. make powerup at
       fast_hot read the first word 0 LSB off with no wrong decision after the 1 us and the 1 ms ramp
       on commit e95a14a, once its steps across the falling edge were bounded and the loop decks
       followed the latch's regeneration (design notes, section 9). Row decision_errors of transfer
       at every corner.
   * - RB2
     - CI did not land on a slower machine (2 h 13 min, 733 core-minutes) and took 317 core-minutes on
       the recorded one. dc_transfer and the model bench simulated the same three conversions.
     - high
     - One transfer bench for the conversions and the model, a 16-cycle hold-off, a decimator
       without acc1, offset samples of 64 integrating cycles (RB11) and KLU in the co-simulated decks.
     - README run-time table, with the two-core run, and pending row run_time.
   * - RB3
     - The common-mode feedback converged by 0.92 and 0.944 a cycle, so a 16-cycle hold-off left
       integrator 2 at 0.13 V at fast_hot. Its reference vbn left the outputs tens of millivolts high.
     - medium
     - cmfb is preset during reset to a replica of the sink bias at the output stage's current, which
       is also the feedback's P1 reference. The hold-off is 16 cycles.
     - transfer prints sum_cm_v (row) and out_cm_v at every corner, and the offset samples start after
       the short hold-off. The replica's residual error is on the pending list (replica_tracking).
   * - RB4
     - RSTINT and P2 fell on the same edge through different chains, so x1' started each conversion
       3.9 to 10.9 mV off at slow_cold.
     - medium
     - A kit latch that passed the release only after P2D had fallen and before P1 rose raised RST in
       mid-conversion at tt, so it was taken out. A set-dominant hold of one kit a21o cell, its output
       fed back, now keeps RST high until a delayed copy of P2D has fallen, and sets it at once with
       RSTINT. RST falls 1.7 to 3.7 ns after P2D and reaches its rail 9.8 ns or more before P1.
     - clockgen rows reset_after_p2d and reset_before_p1 at every corner, transfer row reset_glitches
       (rises of RST inside a conversion), and x1_start_mv of transfer for each conversion.
   * - RB5
     - The halves of ota1 are not drawn alike (folp and foln 71.0 and 81.6 fF), the loads are not
       common-centroid and the mirrors are not around their references.
     - high
     - Not built. ota1 is to be redrawn about one axis.
     - Pending row layout_halves.
   * - RB6
     - No guard ring, and VDD and VSS are 0.3 um tracks about 240 um long.
     - medium
     - Not built.
     - Pending row layout_rings.
   * - RB7
     - The layout script has a general router and places unnamed devices without a word.
     - medium
     - Not built.
     - Pending row layout_script.
   * - RB8
     - The class-A output stage makes ota1 draw 10.8 uA against its 4.9 uA budget, so the converter
       misses the 20 uW stretch row.
     - medium
     - Not built. The preset and replica add about 0.4 uA.
     - Pending row power_stretch.
   * - RB9
     - The decimator's transistor netlist alone read its word 59 high while the whole conversion read
       it right.
     - medium
     - ``make netlist-check`` lists acc2 at every counting edge and the first wrong count.
     - ``make netlist-check``, recorded in the design notes. Pending row netlist_check until its
       cause is stated.
   * - RB10
     - Holding the phases off through reset leaves the bottom plates floating, and releasing RST in
       mid-P1 leaves Cs1 without its P2 common-mode charge.
     - high
     - The phases run through reset, and RST falls after P2D and before P1 (RB4).
     - Rows sum_cm_v and reset_glitches of transfer and rows reset_after_p2d and reset_before_p1 of
       clockgen, at every corner.
   * - RB11
     - The levers first named could not reach the run-time targets.
     - high
     - The levers of the architecture's budget section with their reach. The 64-cycle residue read
       once read 16.2 mV against 5.4 mV, on a tree whose release latch raised RST in mid-conversion.
       Without the latch, all ten whole-conversion samples of a CI run read the same within 0.03 mV
       over their first 64 cycles, so the samples integrate 64 cycles.
     - Row offset_agreement of transfer (64-cycle read of the 0 V conversion within 0.1 mV of the
       whole read) at every corner. README run-time table and pending row run_time.
   * - RB12
     - The targets did not cover the machines that they claimed, and a time-out of three times a
       run is shorter than that run on the slower machine.
     - high
     - Every bench's time-out is at least four times its idle run, and the README states which
       machines the budget does not cover.
     - signoff/adc.toml time-outs and the README.
   * - RB13
     - The logic fault patched acc1, which no longer exists, and a falling-edge count has no old
       timing to restore once counting moves.
     - medium
     - A weight of 256 - k in the new recurrence, and a count back on the falling edge with the
       decimator netlist rebuilt by the fault's build step.
     - Faults weight_256.patch (logic_bench) and count_falling_edge.patch (bit_strobe_clearance).
   * - RB14
     - A 2 by 2 load quad cannot be common-centroid and mirrored about one axis at once.
     - medium
     - Not built. Each load is to be two instances in two rows.
     - Pending row layout_halves.

6. Review of the preset common-mode start
=========================================

The preset of the common-mode feedback and the 16-cycle hold-off were reviewed by a reviewer who had no
part in them. It worked the bias start-up after a 1 ms ramp at slow_cold, the replica's tracking at the
corners and the ends of the swing, the charge of the preset switch, the stability of the common-mode
loop and the reset sequences, with operating-point runs of ota1 and ota2 at slow_cold and fast_hot, the
Icarus testbench on the changed RTL, and the recorded waveforms of the change.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS1
     - With a 16-cycle hold-off, the testbench's reset case raised START 20 cycles after the release,
       after the hold-off, so integration began at edge 23 instead of 21 and logic_bench failed.
     - high
     - The case raises START at half the hold-off, so it stays inside it for any length.
     - Rows logic_bench and logic_reset, and the gate-level testbench.
   * - CS2
     - With the outputs held at VREF in reset, the replica pair carries 0.103 of the output current at
       fast_hot and 0.125 at slow_cold against 0.113, so cmfb is released 4.7 and -4.3 mV off its
       settled value in ota1 and ota1's output common mode steps by about 13 mV. No row fails and the
       first words are within 2 LSB.
     - low
     - The device comments now give the measured share. A replica at the output devices' own L and
       drain voltage is not built.
     - transfer's sum_cm_v and out_cm_v at every corner. Pending row replica_tracking.
   * - CS3
     - The power-up bench and the co-simulation check kept a 64-cycle hold-off, and the power-up
       run's feedback factors no longer measure anything once cmfb is held through the hold-off.
     - low
     - Both benches take the RTL's hold-off, which ``make powerup`` and ``make cosim-check`` check,
       and the factors are dropped.
     - ``make powerup`` and ``make cosim-check``.

Checked and sound: the hold-off ends about 70 us after a release at 90% of a 1 ms ramp at slow_cold,
with integration at 98% of the supply and the bias started within 2.2 us; the output common mode moves
by at most 0.35 mV over the swing; the preset switch's charge moves cmfb by about 1 mV; vrep meets cmfb
only in reset, when the outputs are pinned, so it forms no loop; VREF moves by under 1 mV with the
replica's current in reset.
