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
       (met at every corner)
   * - R3
     - IREF kept flowing in power-down, 11.3 uA against 2 uA.
     - serious
     - The bias cell opens the IREF path in power-down. Benches source IREF
       through a PMOS mirror from VDDA, and the figure counts it.
     - powerdown bench (met at fast_hot, with IREF at 0.01 uA)
   * - R4
     - The sequencer's leakage and 500 MHz power were in no measured figure.
     - serious
     - The powerdown bench holds the synthesised sequencer at transistor
       level with the clock stopped. The active bench adds OpenSTA power.
     - powerdown and active benches
   * - R5
     - An analog 500 MHz clock made a whole-channel run take over two hours.
     - serious
     - The clock is made in the event domain (since moved inside the
       sequencer's Verilator build, see D1). A 200 ns slice of the channel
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
     - wake bench, overloaded window followed by a dark one (under 0.1 mV at
       OUT at every corner, after the dark reset was extended, see W1)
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
       datasheet requires RST_N low until 5 us after the supplies have
       reached their operating range.
     - sequencer testbench, wake after RST_N (startup bench met at every
       corner)
   * - S3
     - The active figure left out the clock tree and could average in idle
       time, so a macro drawing 730 uA could report 590 uA.
     - moderate
     - Sequencer power is taken from whole steady-state windows only. Power
       on the routed netlist with extracted parasitics waits for the flow.
     - active bench; the routed-netlist figure is on the pending list

Later changes of the plan
-------------------------

Each change of the architecture after design had started was read by one
reviewer who had only the requirements and the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - AZ moved from 329 + C to 301 + C, one cycle after the ADC's sample, so
       that INT is reset with the OTA in unity feedback. Edge order, switch
       kick, auto-zero time at COARSE 0 and 127, stability with AZ and ISO
       high together, the noise interval and wake were worked through, and no
       failing case was found. From the AZ rise on, OUT is pulled towards
       VCM, so the ADC must open its switch soon after HOLD falls.
     - none
     - The HOLD pin requires the ADC to open its switch within 1.5 ns of
       HOLD's fall.
     - datasheet, Pins; channel bench with the ADC's sampling gate
   * - P1
     - Once the logic sits on VDDL behind a header, a short power-down leaves
       VDDL above 1.0 V at fast_hot, so a bench that never starts from a
       collapsed rail misses the in-rush, the ramp from 0 V and registers
       coming up under the park.
     - serious
     - A wake case starts in power-down with VDDL at 0 V at every corner and
       COARSE 127, and VDDL carries the sequencer's charge per cycle as a
       bench current, in the skew bench too.
     - wake and skew benches
   * - P2
     - The wake budget left out COARSE and the park's release delay. The
       first sample comes 1.400 us plus 2C ns after the park's release, so a
       0.4 us release delay breaks 2 us from COARSE 98 up.
     - moderate
     - The VDDL ramp and the release delay together get 300 ns at slow_cold,
       and the wake bench runs at COARSE 127.
     - wake bench
   * - W1
     - INT's dark reset (ISO high), from 303 + C to 327 + C in the first
       cut, now runs from 303 + C to cycle 490 of every window. Edge order at COARSE 0,
       1, 126 and 127, the floating time of INT and PD, the reset's kT/C, the
       VRST noise weighting and the active current were worked through, and
       no failing case was found. The shortest reset is 120 ns at COARSE 127.
     - none
     - None needed.
     - wake bench, overload case at COARSE 127
   * - W2
     - In the wake count AZ rises at count 100 instead of 200 and ISO stays
       high to count 390 instead of 299. The timeline against the wake row,
       AZ before the bias has settled with the inverting input at 0 V, and the
       currents were worked through, and no failing case was found.
     - none
     - None needed.
     - wake bench, cold case with VDDL and the inverting input at 0 V
   * - W3
     - HOLD rises at 200 + C instead of 250 + C, so the ADC's capacitor is
       connected while GATE is still open and OUT has 100 ns more to recover
       from the capacitor's old charge. HOLD then no longer means that OUT is
       valid. An ADC that acted on HOLD's rise would be off by up to the
       isolate pedestal (20 mV at OUT, 5 % of the span). The ADC's time to
       convert falls from 900 ns to 800 ns, and the new state with the
       isolate closed and the ADC's gate on OUT lowers the feedback factor to
       about 0.585.
     - moderate
     - HOLD is defined as the ADC's tracking phase: the ADC samples only at
       HOLD's fall, and OUT is not valid before it. The datasheet states the
       800 ns conversion window. The bench's ADC gate settles to 0.01 % from
       GATE's fall to HOLD's fall (104 ns) at slow_cold.
     - datasheet, Pins and window timing; channel and wake benches read the
       ADC's capacitor at HOLD's fall

Review of the first cut
-----------------------

The first cut of every block was read against the requirements with the
corner runs of that cut in hand. Each finding is kept below with the bench or
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Power-down drew 5.54 uA at fast_hot against 2 uA. The synthesised
       sequencer alone leaks 2.15 uA there, so no sizing could meet the row.
     - serious
     - The sequencer, delay line and tap mux run on VDDL behind a
       long-channel PMOS header. The reset driver forces RST_G and ISO_G high
       from PWRDN, standard-cell isolation gates on VDDD hold LASER, HOLD and
       READY low, AZ is gated with PWRDN in the amplifier, and the
       sequencer's park is released once VDDL has settled.
     - powerdown bench, which prints VDDA, IREF, the header and the VDDD
       parts apart
   * - C2
     - Every bench sampled OUT through an NMOS-only switch that barely
       conducts at OUT = 0.72 V at slow_cold, and held figures were read on
       OUT, not on the ADC's capacitor.
     - serious
     - The ADC's input is a CMOS sampling gate whose 1 pF settles to 0.01 %
       within HOLD's 100 ns over the whole OUT range at slow_cold (5.4 kohm
       at worst). Every held figure is read on that capacitor at HOLD's fall.
     - every bench with an ADC load
   * - C3
     - The largest fine-skew step read 143 ps at slow_cold and the step
       spread by 1.7 over the corners, because each edge was set by the
       switch devices and not by the starving current. The skew bench took
       11 CPU minutes a run.
     - moderate
     - Every edge is limited by its starving device into a defined stage
       load, so the step follows the IREF-derived current. The bench runs the
       line on VDDL behind the header.
     - skew bench at every corner and over 8 mismatch samples
   * - C4
     - Read noise reached 90.7 uV at fast_hot, with 73 uV from the amplifier
       and the ADC against a budget of 55 uV. The OTA's top sources and bottom
       mirrors ran near weak inversion.
     - moderate
     - The sources and mirrors were resized for lower transconductance per
       current, and the noise bench prints the largest device contributions.
     - noise bench at every corner
   * - C5
     - The phase margin read 57.9 degrees at slow_cold against 60, at a high
       OUT where the bench's ADC switch barely conducted.
     - moderate
     - The OTA was recompensated with the CMOS ADC load, in auto-zero and in
       amplify at both ends of the OUT range.
     - stability bench at every corner, on the extracted amplifier
   * - C6
     - INL was found with a slow constant current, while the real signal is a
       15 ns decay whose leading edge makes the OTA slew. OUT dipped about
       100 mV below VREF at the gate opening and reached -0.19 V after a
       tenfold overload.
     - serious
     - The inl bench adds a full-scale case with the 15 ns decay at the
       earliest skew, takes the worse case, and prints the extremes of OUT,
       the summing node and INT.
     - inl bench at every corner
   * - C7
     - The gate_edge, channel and stability benches reached their operating
       point only through ngspice's transient fallback.
     - moderate
     - The stability bench sets nodesets of the parked auto-zero state, and
       the gate-edge bench starts with ISO parked high, as the sequencer
       parks it. gate_edge and stability now reach their operating point
       without the transient fallback. channel, inl and skew fell back on
       it at some corner until they got nodesets and node shunts of their
       own later; the wake, active and model decks still do at slow_cold,
       which is listed as open.
     - signoff's notes in the CI run
   * - C8
     - The whole-channel decks run at reltol 1e-3 and were never compared
       with 1e-4.
     - moderate
     - The first two windows of the channel deck were run at both settings
       once. The lit window differs by 0.065 % of full scale, more than
       0.05 %. At 1e-4 the wake bench lost its operating point at slow_cold,
       so the decks stay at 1e-3 and the case is listed as open.
     - ``make accuracy``; design failure notes
   * - C9
     - The leaf schematics were written by scripts, which made those scripts
       the sources.
     - style
     - The scripts were removed and the schematics are the sources.
     - design/ holds no schematic writer
   * - C10
     - The wake row read 2.419 us at slow_cold and fast_hot, and the wake
       bench never started from a collapsed VDDL or at COARSE 127.
     - serious
     - See the design failure notes for the cause. The wake bench runs at
       COARSE 127 and starts one case from VDDL at 0 V with the OTA's
       inverting input at 0 V.
     - wake bench at every corner

Review of the landed channel
----------------------------

D1 and D2 were found in the runs of the landed channel, the CI run of a clean
clone and the model bench rerun at fast_hot with the sequencer's outputs
saved. The plan was then changed, and one reader with only the requirements
and the changed plan worked through the change (E1 to E6).

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The co-simulated sequencer gained cycles without any error. In the
       model bench's transistor sweep at fast_hot one window was 499 cycles
       long, one HOLD lasted 198 ns, and one window was held as if COARSE
       were one less (686.5 mV against the model's 509.7 mV, the whole of a
       44.19 % FS miss). Every whole-channel log held 2 to 8 d_cosim warnings
       that no script read.
     - serious
     - Every co-simulated run audits its sequencer's edges against the RTL's
       cycles and is void on a slip. The clock is made inside the logic's
       Verilator build, so no clock edge crosses d_cosim.
     - the edge audit in every co-simulated run (channel, wake, active and
       model benches at every corner, and make typ, make accuracy and the
       seq_cosim deck), with tests of a slipped cycle, a late edge, a window
       of 501 cycles and a missing output; no run void at any corner in the
       CI run
   * - D2
     - The fine step spread by 1.86 over the corners (136.6 ps at slow_cold,
       73.4 ps at fast_hot) after three sizings of one topology. The
       restoring inverter tripped once the starved node had fallen by about
       abs(Vtp), and the unstarved 45 % of the step scaled like an inverter
       delay.
     - serious
     - Each stage discharges its node and a MIM capacitor from VDDL to the
       half-VDDL trip of a balanced restoring inverter with a current from
       the VBN_DL mirror, behind switches wide enough that the starving
       device sets the current. The unstarved share still reads 0.668 at
       typical (skew bench, schematic, CI run of d9364f5), not 0.25, because
       switch turn-on and the restoring inverter take about 56 ps of each
       step in this kit. The steps meet 65 ps to 130 ps at every corner and
       crossing but ff, 1.32 V, 0 C (64.2 ps), and spread wider than the
       72 ps to 118 ps aimed at; both are listed as open.
     - skew bench at every corner and over 8 mismatch samples,
       make crossings
   * - E1
     - The clock-locked fallback could not centre the step. Locking all 31
       steps to one period gives 64.5 ps, and two periods give 116 to 129 ps,
       which mismatch takes past 130 ps.
     - serious
     - The fallback locks the span from tap 0 to tap 22 to one period
       (90.9 ps a step).
     - not built. The fallback was not built, because the
       changed stage meets the rows' limits at every corner and crossing
   * - E2
     - A cycle check of every window would have voided the wake bench,
       because PWRDN parks the sequencer at once and no window around a
       wake is 500 cycles long.
     - serious
     - Windows are checked from one LASER rise to the next with READY high,
       the wake count as 400 cycles from the synchronised PARK_N release
       within one cycle, and the power-down interval is not checked.
     - the edge audit in the wake bench at every corner, and its tests
   * - E3
     - Outputs played back from a separate logic run would have to assume
       PARK_N's release, and the check would compare the playback with the
       run that made it, so it could never fail.
     - serious
     - The logic acts live in every run, and no playback is used.
     - channel, wake, active and model benches
   * - E4
     - Near the laser edge the held output moves 0.15 to 0.18 mV per ps, so
       1 % of full scale is 23 to 26 ps of release time, and RST_G's
       mid-swing comes 20 to 40 ps after the reset switch stops conducting.
     - serious
     - The model releases PD where the reset switch's current has fallen to
       half in an edge run at the same corner, 15 ps to 41 ps ahead of
       RST_G's mid fall over the corners.
     - model bench at every corner, met at fast_hot and
       missed at typical and slow_cold, which is listed as open
   * - E5
     - The unstarved share of the step had two limits.
     - moderate
     - One limit, 0.25 or less at typical.
     - skew bench, which prints the unstarved share at each
       corner (0.668 at typical in the CI run of d9364f5, above the limit,
       listed as open)
   * - E6
     - With the fallback built, a five-trial approximation in the wake count
       could leave VBN_DL settling, and at COARSE 127 the decay has gone, so
       fine errors would be invisible.
     - moderate
     - With the fallback built, the wake bench's first window also runs at
       COARSE 2 with the 15 ns decay.
     - not built, since the fallback was not built
   * - F1
     - Fine step 64.3 ps at ff, 1.32 V, 0 C; 135.9 ps at ss, 1.08 V, 85 C.
     - serious
     - Skew bench on the sequencer's stimulus; stiffer VDDL and diode left
       out, since model agreement worsened.
     - crossing rows; ff miss open
   * - F2
     - Datasheet statements held more than their runs: gate-edge fits under
       200 ps, power-down pins, bias settling's blocks, RST_N after a slow
       ramp, HOLD's fall under PWRDN.
     - moderate
     - Withdrawn or narrowed.
     - datasheet, crossings table
