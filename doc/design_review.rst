==================================
lorsig ADC: design review findings
==================================

1. Scope
========

The architecture plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan at the typical corner, at the limits and mode changes, and against its
budgets, and reported only faults that they could show with a failing case. The plan was then fixed. A
second reading of the plan and the specification added case R1, which nothing had simulated when it was
found, and the first logic and loop runs found R2 and R3. Every later change of the architecture is reviewed in the same way.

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
     - dc_transfer prints sum_cm_v for both integrators at the last cycle of every conversion, at every
       corner. The OTA loop benches bias the inputs at 0.9 V.
   * - DR2
     - An ordinary NMOS follower in the Miller buffer needs about 0.65 V from gate to the sink's rail at
       slow_cold, so it stops below an output of 0.65 V while integrator 1 reaches 0.56 V at 0.6 V
       input. Without the buffer current the OTA is uncompensated.
     - high
     - The follower is a wide nfet_01v8_lvt or a native device, with Vgs plus the sink's saturation
       voltage at most 0.45 V at slow_cold with the burst.
     - ota1_loop and ota2_loop print pm_swing_deg with the output held at each end of its swing, at every
       corner. dc_transfer converts at -0.6 and +0.6 V at slow_cold.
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
     - BIT is registered on the falling CLK edge, and acc2 adds the updated acc1 plus BIT (see R2).
     - The Icarus testbench changes BIT 20 ns after each rising edge and checks one-hot streams
       (b[0] gives 257, b[255] gives 2) and all ones (33152). The conversion bench prints word_error, the
       word against the decimation of its own BIT waveform (row conversion_typical).
   * - DR5
     - START accepted right after RST_N gives two reset cycles (7.75 us) while the bias may take 20 us to
       start, so the first cycles run with starved OTAs and the word moves by 55 LSB. With START held high
       DONE never falls, so a host that waits for an edge reads only the first word.
     - medium
     - RSTINT stays high and START is ignored for 64 cycles after RST_N. D holds its word until the next
       is loaded, and START during a conversion is ignored.
     - Icarus testbench cases for START held high, START during a conversion, RST_N at an arbitrary
       cycle and the 64-cycle hold-off. The power-up conversion at slow_cold with 1 us and 1 ms ramps is
       not built yet and is on the pending list.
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
       that cycle. The first dc_transfer run at tt read 34 LSB of nonlinearity and a code error of
       51 LSB at +0.6 V from such cycles.
     - high
     - The comparator ends in a latch that is transparent only while the strobe is high, so BIT is
       frozen through P2 and the DAC and the count use one decision.
     - dc_transfer rows inl, conversion and offset at every corner, and conversion.word_error.

One point raised in the review was found not to be a fault. A bench that prints a figure for two phases or
two ramps is judged on both values, so the worse one is never lost.
