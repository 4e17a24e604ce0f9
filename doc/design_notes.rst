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

3. Loop and benches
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
