Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only
the requirements and the plan, and a second reading of the plan added three
cases. Each finding below was worked through by hand or with small network
calculations, and the plan was changed before design started. No requirement
was eased. The last column names the bench or run that covers the case in this
project; where that run has not been made yet, it says so. Cases S1 to S3 came
from the second reading.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The laser's 1 mA photocurrent returned through a soft VRST (200 ohm,
       10 pF). The rail sagged by 200 mV and recovered with 2.3 ns, PD followed
       it until release, and tail fits of 0.9 to 2.3 ns broke the gate-edge row
       and shortened the 15 ns lifetime by 3.8 %.
     - serious
     - VRST is a stiff reset rail (10 ohm or less, 5 ohm in benches, 20 pF in
       the front end). A separate quiet VREF sets the plate of Cf.
     - gate_edge and channel benches, laser of 1 mA, VRST behind 5 ohm (both
       met at every corner)
   * - R2
     - INT was not reset before the first window after PWRDN or RST_N. A
       power-down during a full-scale integration left INT at 0.15 V and the
       first sample 11.5 % of full scale off.
     - serious
     - RST and ISO are parked high in power-down and under RST_N, and the wake
       count ends with the dark reset and auto-zero of a normal window.
     - wake bench, power-down during a full-scale integration and a cold start
       (met at typical, listed as open at slow_cold and fast_hot)
   * - R3
     - IREF kept flowing in power-down, 11.3 uA against 2 uA.
     - serious
     - The bias cell opens the IREF path in power-down. Benches source IREF
       through a PMOS mirror from VDDA, and the figure counts it.
     - powerdown bench (IREF reads 0.01 uA; the row misses on VDDD leakage)
   * - R4
     - The sequencer's leakage and 500 MHz power were in no measured figure.
     - serious
     - The powerdown bench holds the synthesised sequencer at transistor
       level with the clock stopped. The active bench adds OpenSTA power.
     - powerdown and active benches
   * - R5
     - An analog 500 MHz clock made a whole-channel run take over two hours.
     - serious
     - The clock is made in the event domain. A 200 ns slice of the channel
       deck was timed at slow_cold before the whole-channel benches were
       written.
     - CI time table in the README; the 200 ns slice at slow_cold was timed
       after the whole-channel benches were written, not before
   * - R6
     - COARSE was not registered. A change at cycle 403 skipped the ISO reset
       and the AZ rise.
     - moderate
     - COARSE and FINE are loaded at cycle 0 only.
     - sequencer testbench case that changes both on every cycle
   * - R7
     - OUT had no headroom at slow_cold (top) and at 85 C (bottom).
     - moderate
     - VREF and VRST move to 0.3 V, and each output source and cascode pair
       gets at most 0.22 V.
     - inl bench at every corner; the crossing ff, 1.08 V, 85 C not yet run
   * - R8
     - A flip-flop at 500 MHz costs about 15 uA, so 16 full-rate flip-flops
       left almost no margin in the active current.
     - moderate
     - At most 10 flip-flops run at full rate, the rest on a prescaled clock.
     - active bench
   * - R9
     - The noise budget left out VCM and VREF and could not see what
       auto-zero subtracts.
     - moderate
     - VCM and VREF get 40 pF and budget lines of their own. Auto-zeroed noise
       is weighted by 4 sin^2(pi f dt).
     - noise bench
   * - R10
     - The gate-edge sweep could not start before the laser edge.
     - moderate
     - RST falls at 148 + C and GATE rises at 147 + C, so COARSE 0 opens the
       gate before the edge. The bench laser has a 1 ns driver delay.
     - gate_edge bench
   * - R11
     - INT's reset left 0.13 % of full scale after an overload.
     - moderate
     - The stiff VRST and a 25-cycle reset give more than nine time constants.
     - wake bench, overloaded window followed by a dark one (reads 1.8 mV at
       OUT at typical against 0.4 mV, listed as open)
   * - R12
     - The gate-edge budget was misadded.
     - moderate
     - The budget was recomputed from the network, 310 ps plus half of a
       150 ps RST_G fall.
     - gate_edge bench
   * - S1
     - After a long power-down the OTA's inverting input leaks towards 0 V.
       On wake, AZ rising after ISO has fallen lifts INT through Cs by about
       0.18 V, and the first sample is about 10 % of full scale off.
     - serious
     - AZ rises at wake count 200, a hundred cycles before ISO falls, and
       stays high until cycle 144 of the first window.
     - wake bench, case with the inverting input discharged to 0 V (0.29 mV
       at typical)
   * - S2
     - After a supply ramp with PWRDN low, nothing restarted the wake count,
       so READY could rise before the bias had settled.
     - moderate
     - The full 400-cycle wake count also follows RST_N release, and the
       datasheet requires RST_N low until 5 us after the supply ramp starts.
     - sequencer testbench, wake after RST_N (startup bench met at every
       corner)
   * - S3
     - The active figure left out the clock tree and could average in idle
       time, so a macro drawing 730 uA could report 590 uA.
     - moderate
     - Sequencer power is taken from whole steady-state windows only. Power
       on the routed netlist with extracted parasitics waits for the flow.
     - active bench; the routed-netlist figure is on the pending list

Change found in simulation
--------------------------

The first whole-channel run showed that resetting INT while the amplifier
was still in amplify left a memory of the previous window (see the design
failure notes). AZ now rises at 301 + C, one cycle after the ADC samples and
before ISO rises, instead of at 329 + C. This changes the window of the plan
and has not had an independent review yet, which is listed as open.
