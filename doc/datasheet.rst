Isslume datasheet
=================

Isslume is a time-gated photodiode readout channel for a fluorescence-assay
biochip, built as a hard macro on IHP SG13G2 from 1.2 V sg13_lv devices. The
photodiode is held in reset while the excitation laser is on. Integration
starts at a programmable skew after the laser turns off, so the laser's own
light is rejected and only the fluorescence decay is collected. An auto-zeroed
switched-capacitor amplifier with a gain of 2 then drives the integrated
charge onto the sampling capacitor of the chip's ADC.

Block diagram
-------------

::

                LASER                      VRST VREF VCM  IREF  PWRDN
                  ^                           |    |    |     |     |
    CLK ----> +-----------+  RST   +------------+ +----------------------+
    RST_N --> | sequencer |------->| delay_line | |         bias         |--> every block
    PWRDN --> |           |        |  32 taps   | +----------------------+
    COARSE -> |           |        +------------+
    FINE ---> |           |  FINE        | 32
              |           |------->+------------+        +--------------+
              |           |        |  tap_mux   |------->| reset_driver |
              |           |  GATE, ISO          +------->|              |
              |           |-------------------------------+--------------+
              |           |                                 RST_G | ISO_G
              |           |  AZ  +-----------+  INT  +-----------v--------+
              |           |----->| amplifier |<------|     front_end      |<-- PD
              |           |      |  gain 2   |       | reset, isolate,    |
              +-----------+      +-----------+       | C_INT 2 pF         |
               READY, HOLD             |             +--------------------+
                                       +--> OUT, to the ADC's 1 pF

    VDDD --> supply_switch --> VDDL (sequencer, delay_line, tap_mux), off in power-down

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Contents
   * - front_end
     - Reset switch (20 um, four fingers) from PD to VRST, isolate switch
       (4 um) from PD to INT, 2 pF MIM integration capacitor C_INT, and 20 pF
       of MIM decoupling on VRST.
   * - delay_line
     - 32 non-inverting stages on VDDL, one tap each. On the release edge
       each stage discharges its node and a 2.35 fF MIM capacitor from VDDL
       with the current of the VBN_DL mirror, through a 6 um switch, to the
       half-VDDL trip of a balanced restoring inverter.
   * - tap_mux
     - Selects the tap of code FINE as the delayed reset.
   * - reset_driver
     - Slew-limited drivers of the reset and isolate gates (RST_G, ISO_G),
       which PWRDN forces high.
   * - amplifier
     - Auto-zeroed switched-capacitor amplifier, Cs/Cf of 8 to 4 MIM units
       around a single-ended folded-cascode OTA. It is the drawn layout core.
   * - bias
     - Mirrors from IREF for the OTA and the delay line, with power-down
       switches and precharge for a fast wake.
   * - supply_switch
     - PMOS header (200 um by 0.5 um) from VDDD to the logic rail VDDL,
       20 pF of MIM decoupling on VDDL, and the timed release of the
       sequencer's park.
   * - sequencer
     - Phase sequencer in standard cells on VDDL, clocked at 500 MHz.

Operation
---------

A window lasts 500 cycles of the 500 MHz clock (1 us). Cycle numbers count
from the rise of LASER, and C is the value of COARSE loaded at cycle 0.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Event
   * - 0
     - COARSE and FINE are loaded. LASER rises. RST is high (PD in reset), ISO
       is low (INT floats at VRST), AZ is high.
   * - 144
     - AZ falls. The OTA offset and the level of INT are stored against VREF.
   * - 147 + C
     - GATE rises. The isolate switch waits for the delayed reset.
   * - 148 + C
     - RST falls. After the insertion and fine delays the reset switch opens
       and the isolate switch closes.
   * - 150
     - LASER falls. This is the skew reference.
   * - 248 + C
     - GATE falls (INT holds) and RST rises. The isolate switch opens before
       the reset switch closes.
   * - 200 + C to 300 + C
     - HOLD is high. The ADC tracks OUT and samples it on HOLD's falling
       edge. OUT is valid only at that edge.
   * - 301 + C
     - AZ rises for the next window, one cycle after the ADC has sampled.
   * - 303 + C to 490
     - ISO is high and INT is reset in the dark through both switches, with
       the amplifier in unity feedback.

The skew from the laser edge to the opening of the gate is
(C - 2) x 2 ns plus the insertion delay plus the fine delay of code FINE.
COARSE runs from 0 to 127. With C of 0 or 1 the gate opens before the laser
edge, so the macro can record its own edge response. OUT starts each window
at VREF and rises by twice the fall of INT: a full-scale fall of 200 mV at INT
(0.30 V to 0.10 V) gives 400 mV at OUT (0.30 V to 0.70 V).

HOLD rises while GATE is still open, so that OUT has recovered from the charge
of the ADC's capacitor, which still holds the previous sample, before the
sampling instant. The ADC must therefore act only on HOLD's fall, never on its
rise, and must open its sampling switch within 1.5 ns of the fall, because AZ
pulls OUT towards VCM one cycle later. From HOLD's fall to the next rise of
HOLD the ADC has 800 ns to convert.

Overload
--------

A tenfold overload drives INT below ground (to about -0.6 V at slow_cold) and
OUT to between 1.05 V and 1.15 V (inl bench, overload case), and the held
output is clipped. The channel recovers within one window. INT's dark reset
from 303 + C to cycle 490 brings INT back to VRST, and the next dark window
reads within 0.1 mV of its settled value at OUT at every corner (wake bench,
overload case).

Power-down and wake
-------------------

PWRDN is asynchronous and active high. The sequencer, the delay line and the
tap mux run on VDDL, a logic rail that a PMOS header switches from VDDD, and
the header opens in power-down, so VDDL collapses. The parts that stay on
VDDD keep the macro parked: the reset driver holds RST_G and ISO_G high, so PD
and INT both sit at VRST, isolation gates hold LASER, HOLD and READY low, and
the amplifier holds AZ in its auto-zero state and pulls OUT low. The bias block
opens the IREF path and turns off every bias line. The power-down current is
specified with CLK stopped.

At PWRDN release the header closes first. The sequencer's park is released
only once VDDL has settled within 1 % of VDDD, 49 ns to 89 ns after the
release over the corners (read from the waveforms of the wake bench's cold
case in the CI run, not printed by a bench). After the park's release, and after RST_N is released, the sequencer
counts 400 cycles before the first window. AZ rises at count 100, ISO falls at
count 390 and READY rises with the first LASER at count 400. The first sample
is taken 1.40 us plus 2C ns after the park's release. After the supplies ramp, RST_N must stay
low until 5 us after VDDA and VDDD have reached their operating range, so that
the bias has settled before the wake count runs.

PWRDN takes effect at once, also in the middle of a window. The isolation
gates force HOLD and READY low together, so a fall of HOLD that comes with
READY's fall is not a sample and must not be converted.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - 1.2 V analog supply (front end, amplifier, bias)
   * - VDDD
     - supply
     - 1.2 V digital supply. The sequencer, delay line and mux run from VDDL
       behind a header that opens in power-down. The reset driver, the
       isolation gates and the park release stay on VDDD.
   * - VSS
     - ground
     - common ground
   * - PD
     - analog in
     - photodiode cathode, reset to VRST
   * - VRST
     - analog in
     - reset rail of PD and INT, 0.3 V. It carries the laser's photocurrent
       (up to 1 mA) and must be driven from 10 ohm or less.
   * - VREF
     - analog in
     - start level of OUT, 0.3 V, quiet, carries no photocurrent
   * - VCM
     - analog in
     - amplifier input common mode, 0.6 V
   * - IREF
     - analog in
     - 10 uA reference current, drawn from VDDA by the chip's reference
   * - OUT
     - analog out
     - amplifier output, drives the ADC's 1 pF sampling capacitor
   * - CLK
     - in
     - 500 MHz clock
   * - RST_N
     - in
     - asynchronous reset of the sequencer, active low
   * - PWRDN
     - in
     - power-down, active high, asynchronous
   * - COARSE[6:0]
     - in
     - coarse skew in clock periods (2 ns)
   * - FINE[4:0]
     - in
     - fine skew code
   * - LASER
     - out
     - excitation gate, high while the laser is on
   * - HOLD
     - out
     - ADC tracking phase. The ADC samples OUT on the falling edge and must
       open its switch within 1.5 ns of it. A fall that comes with READY's
       fall (PWRDN) is not a sample.
   * - READY
     - out
     - high once the channel has woken and windows run

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDDA and VDDD, both at the same level
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - 0 C
     - 27 C
     - 85 C
   * - VRST, from 10 ohm or less
     -
     - 0.3 V
     -
   * - VREF, from 200 ohm or less
     -
     - 0.3 V
     -
   * - VCM, from 200 ohm or less
     -
     - 0.6 V
     -
   * - IREF, drawn from VDDA
     -
     - 10 uA
     -
   * - CLK frequency
     -
     - 500 MHz
     -
   * - Photodiode capacitance, with 200 ohm in series
     -
     - 1 pF
     -
   * - ADC sampling capacitance on OUT, through a CMOS switch
     -
     - 1 pF
     -

The corners of the characteristics below are typical (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C, worst-case passives) and fast_hot (ff, 1.32 V,
85 C, best-case passives).

Characteristics
---------------

Figures from the CI run of ``signoff run signoff/isslume.toml`` on a clean
clone of commit d9364f5, at typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and
fast_hot (ff, 1.32 V, 85 C). "Extracted" means that the amplifier is
simulated from its extracted layout (capacitance only) and every other block
from its schematic. The fine-skew bench holds no amplifier, so its rows are
schematic alone. The read noise is a .noise estimate at 85 C at each corner's
process and supply. The power-down current is specified at fast_hot and the
active current at typical only. Values that miss their limit are listed
below the table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 8 11

   * - Characteristic
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - Read noise at INT, per sample, 85 C
     - 90 max
     - 72.3
     - 72.0
     - 74.2
     - uV rms
     - extracted, .noise
   * - INL at the hold instant, of 200 mV at INT
     - 0.2 max
     - 0.037
     - 0.065
     - 0.085
     - % FS
     - extracted
   * - Gate-edge time constant
     - 500 max
     - 286
     - see below
     - 324
     - ps
     - extracted
   * - Fine skew, smallest step
     - 65 min
     - 83.4
     - 109.3
     - 69.8
     - ps
     - schematic
   * - Fine skew, largest step
     - 130 max
     - 88.5
     - 116.2
     - 72.1
     - ps
     - schematic
   * - Fine skew range, code 0 to 31
     - 2000 min
     - 2626
     - 3500
     - 2188
     - ps
     - schematic
   * - Fine skew at ff, 1.32 V, 0 C (fast_hot's process and supply at 0 C):
       smallest step, largest step, range
     - 65 min, 130 max, 2000 min
     -
     -
     - 64.2 (fails), 67.0, 2013
     - ps
     - schematic
   * - Fine skew at ss, 1.08 V, 85 C (slow_cold's process and supply at
       85 C): smallest step, largest step, range
     - 65 min, 130 max, 2000 min
     -
     - 117.5, 123.1, 3713
     -
     - ps
     - schematic
   * - Fine skew, unstarved share of a stage
     -
     - 0.668
     - 0.702
     - 0.591
     -
     - schematic
   * - Insertion delay, code 0
     -
     - 0.84
     - 1.37
     - 0.59
     - ns
     - schematic
   * - Wake-up, PWRDN release to a settled first sample, COARSE 127
     - 2 max
     - 1.719
     - 1.745
     - 1.707
     - us
     - extracted
   * - Power-down current, CLK stopped (VDDA, VDDD and IREF; VCM and VREF
       leakage not included)
     - 2 max
     -
     -
     - 0.461
     - uA
     - extracted
   * - Active current, one window per microsecond
     - 0.7 max
     - 0.487
     -
     -
     - mA
     - extracted, routed sequencer
   * - Lifetime error, whole channel, 15 ns
     - 2 max (typical), 3 max
     - 0.18
     - 0.06
     - 0.31
     - %
     - extracted
   * - Amplifier phase margin
     - 60 min
     - 74.6
     - 68.4
     - 72.8
     - deg
     - extracted
   * - Bias settling from a 1 us supply ramp, bias cell loaded by the
       amplifier alone (delay line and tap mux not connected)
     - 5 max
     - 1.01
     - 1.09
     - 1.01
     - us
     - extracted
   * - Model against transistors, held output
     - 1 max
     - 2.15
     - 1.44
     - 0.34
     - % FS
     - model and extracted
   * - Lifetime error, model, 15 ns (stretch)
     - 5 max
     - 0.023
     - 0.003
     - 0.016
     - %
     - model

The gate-edge bench fits the tail of the held output over the skew sweep.
At slow_cold that tail follows the amplifier's settling after AZ's fall
rather than the photodiode's recovery, and the fit reads 161 ps, faster than
the 200 ohm and 1 pF of the photodiode alone allow (200 ps), so no figure
is given there. The row is judged on the same fit, and the bench's fit is
listed as open.

Missed in that run: the smallest fine skew step at ff, 1.32 V, 0 C (64.2 ps
against 65 ps, see Fine skew), the model's agreement with the transistors at
typical and slow_cold (2.15 % and 1.44 % of full scale against 1 %, see
below) and the stretch goal of 70 uV for the read noise. The insertion delay, the unstarved
share and the current of the fine-skew path come from the skew bench's
separate prints at each corner.

With device mismatch (eight fixed-seed samples at typical, schematic), the
smallest fine skew step lies between 68.2 ps and 81.0 ps, the largest
between 94.3 ps and 108.0 ps and the range between 2568 ps and 2800 ps, all
within their limits. The offset after auto-zero, referred to INT, has a
sigma of 0.025 mV over the same eight samples (reported only).

Fine skew
---------

Each stage of the delay line discharges its node from VDDL to the trip of a
balanced restoring inverter, which sits at 0.51 to 0.52 of VDDL at every
corner, with the current of the VBN_DL mirror. The node holds a 2.35 fF MIM
capacitor beside the gates and drains on it. The starved ramp is only part of
each step, because switch turn-on and the restoring inverter take 56 ps of it
at typical (an unstarved share of 0.668), so the step follows the inverters'
speed, which moves with process and supply far more than with temperature.
The VBN_DL diode has four 0.5 um by 0.2 um fingers against the line's
0.7 um by 0.5 um starving fingers, and gives 25 % (ff) to 30 % (ss) more
current at 0 C than at 85 C (DC runs of the mirror, not in CI). At the three
corners, which pair slow with cold and fast with hot, that cancels part of
the process's spread; at ff, 1.32 V, 0 C and ss, 1.08 V, 85 C it adds to it.

The step is shortest at ff, 1.32 V, 0 C and longest at ss, 1.08 V, 85 C,
two crossings that the CI run checks with rows of their own. **The fine skew
step fails at ff, 1.32 V, 0 C:** its smallest step is 64.2 ps against the
specification's 65 ps minimum. The steps there lie between 64.2 ps and
67.0 ps, every code is monotonic, and the range of 2013 ps still covers one
clock period. The miss is listed as open. At ss, 1.08 V, 85 C the steps lie
between 117.5 ps and 123.1 ps (range 3713 ps), and at the three corners
between 69.8 ps and 116.2 ps. The other crossings are in doc/crossings.rst.
Every other step meets the specification's 65 ps to 130 ps. Over the corners
and crossings the steps spread wider than the 72 ps to 118 ps aimed at, and
the clock-locked starving current of the plan's fallback is not built.

The skew bench gives every code the sequencer's conditions: FINE is set 6 ns
before the release, RST stays low for 12 ns, so that the released edge has
left the line before the rising one follows, and the releases lie 24 ns
apart, so that every code, code 0 included, meets the line and VDDL in the
same state. It runs at reltol 1e-4 with a time step of at most 20 ps.

The line and the tap mux run on VDDL with the sequencer, behind a 200 um
header with 20 pF on VDDL. In the CI run's skew bench VDDD stands 13.0 mV to
17.2 mV above VDDL on average and 33.1 mV to 54.1 mV at VDDL's lowest, over
the corners and both crossings. The release edge uses VBN_DL alone. VBP_DL
starves only the gate-end edge, and its diode sits on VDDD. The fine-skew
path draws 4.2 uA at typical, 3.8 uA at slow_cold and 6.5 uA at fast_hot with
one window per microsecond.

The step falls slowly as IREF rises. Skew bench runs at typical with IREF
changed by hand in the deck gave a mean step of 87.24 ps at 9 uA and
82.51 ps at 11 uA, against 84.70 ps at 10 uA in the CI run (-2.4 ps per uA,
a relative sensitivity of -0.28), with steps of 85.75 ps to 90.85 ps and
80.95 ps to 85.69 ps at the two ends (signoff sim on the schematic, not in
CI).

Sequencer
---------

The sequencer is routed by the kit's stock OpenROAD flow at 500 MHz with a
5 % derate, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners of the flow's platform. In the CI run's flow bench the worst
setup slack is 0.483 ns (slow corner, 1.187 ns at the fast one), the worst
hold slack 0.126 ns (fast corner, 0.298 ns at the slow one), and the routed
design has no routing or antenna violation. The routed netlist draws
220.1 uA at typical (OpenSTA with the flow's extracted parasitics and the
activity of two steady windows simulated on that netlist), which is the
sequencer's share of the active current above. Only clk_load has a clock
tree. The self-checking testbench drives the real-number model from the
sequencer's RTL and checks every window's phases and held value, including
COARSE and FINE changes in mid-window, a power-down in mid-integration and
the wake that follows. It counted no failure on the RTL, and the reset test
found no unknown output after reset.

Real-number model
-----------------

The model (model/isslume.sv) integrates the photocurrent on PD and INT,
opens the reset switch with the gate-edge time constant at the instant where
the switch's current has fallen to half in an edge run (15 ps to 41 ps ahead
of RST_G's mid fall over the corners), shares charge at release and at the
hold instant, amplifies with the gain and offset that auto-zero leaves and
settles OUT with one time constant, and samples OUT onto the ADC's capacitor
at HOLD's fall with the sampling gate's pedestal, which a gain run takes
through the amplifier's own output. Read noise is added as seeded Gaussian
samples of the noise bench's figure. Every parameter comes from block runs
that the model bench makes at the same corner (extracted amplifier, every
other block from its schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 8 22 18 18 18

   * - Corner
     - COARSE, FINE
     - Skew (ns)
     - Model (mV)
     - Transistors (mV)
     - Difference (mV, % FS)
   * - typical
     - 3, 0
     - 2.83
     - 487.5
     - 488.3
     - -0.8 (0.20 %)
   * - typical
     - 2, 1
     - 0.91
     - 587.3
     - 595.9
     - -8.6 (2.15 %)
   * - typical
     - 2, 7
     - 1.41
     - 520.4
     - 522.2
     - -1.8 (0.45 %)
   * - typical
     - 17, 0
     - 30.83
     - 331.9
     - 331.8
     - +0.1 (0.03 %)
   * - slow_cold
     - 3, 0
     - 3.33
     - 468.0
     - 468.7
     - -0.7 (0.17 %)
   * - slow_cold
     - 1, 14
     - 0.88
     - 586.7
     - 589.1
     - -2.3 (0.58 %)
   * - slow_cold
     - 1, 19
     - 1.43
     - 504.8
     - 510.5
     - -5.7 (1.44 %)
   * - slow_cold
     - 17, 0
     - 31.33
     - 328.8
     - 328.6
     - +0.1 (0.03 %)
   * - fast_hot
     - 3, 0
     - 2.58
     - 508.5
     - 508.7
     - -0.2 (0.06 %)
   * - fast_hot
     - 2, 4
     - 0.86
     - 623.4
     - 624.8
     - -1.3 (0.34 %)
   * - fast_hot
     - 2, 11
     - 1.35
     - 545.3
     - 544.2
     - +1.1 (0.28 %)
   * - fast_hot
     - 17, 0
     - 30.58
     - 335.0
     - 334.8
     - +0.2 (0.06 %)

The table gives the held output over the model bench's skew sweep in the CI
run: one point down the decay at COARSE 3, one with the release just before
the laser's fall, one just after it, and one late in the decay at COARSE 17.
Down the decay the model follows the transistors within 0.2 % of full scale
at every corner. Near the edge the held output moves by about 0.17 mV a
picosecond under the laser's 1 mA, and the model holds 8.6 mV less than the
transistors at typical just before the edge and 5.7 mV less at slow_cold
just after it, so the model's agreement is met at fast_hot only and listed
as open. The reset switch's switch-off instant agrees between the edge run and the
transistor sweep within 0.3 ps at every corner, so the release instant does
not explain the difference.

The transistor sweep co-simulates the sequencer, and, as in every
co-simulated run, its record passes the edge audit: each window is 500
cycles long and every edge lands on the cycle that the RTL gives it. The
sweep logged 13, 11 and 7 of d_cosim's "XSPICE time is behind vtime"
warnings at typical, slow_cold and fast_hot with no edge out of place.

The lifetime bench runs the model with read noise at each corner, averages
eight skew sweeps and fits the 15 ns decay log-linearly. In the CI run it
recovers the lifetime within 0.023 %, 0.003 % and 0.016 % at typical,
slow_cold and fast_hot. The longer run of ``make lifetime`` at typical (doc/lifetime.rst)
recovered lifetimes from 2 ns to 30 ns at three signal levels within 1 %,
on the model as it stood before its release instant and interval
integration were changed. It has not been run again since.

Characteristic curves
---------------------

The curves are drawn by ``make plots`` from the run folders of the CI run of
``signoff run signoff/isslume.toml`` (build/signoff/isslume/spec), which it
lists as it reads them. The gnuplot scripts are kept beside the pictures in
doc/plots.

.. figure:: plots/fine_skew.png

   Delay from the fall of IN to the release of RST_G against the FINE code,
   insertion delay included, as the skew bench's post script measures it, at
   the three corners (solid, the skew bench's run folders of the CI run of
   signoff/isslume.toml) and at five crossings (dashed, the run folders of
   ``make crossings``). Every block is simulated from its schematic.

.. figure:: plots/wake.png

   OUT on the ADC's capacitor after PWRDN is released from a long power-down
   (wake bench, cold case, COARSE 127), with the held samples marked, and
   below it each held sample's difference from the last one against the band
   of 0.1 % of full scale. The amplifier is simulated from its extracted
   layout and every other block from its schematic, in the wake bench's run
   folders of the CI run of signoff/isslume.toml.

.. figure:: plots/noise.png

   Read noise at INT at 85 C by phase, and the largest device shares of the
   amplifier and ADC line, where a device outside a corner's eight largest
   has no bar. Amplifier devices carry their schematic names, with the
   fingers of the extracted layout added in power, and ADC.XN and ADC.XP are
   the bench's sampling gate. The .noise estimate uses the extracted amplifier and the
   schematic of every other block, in the noise bench's run folders of the
   CI run of signoff/isslume.toml.

.. figure:: plots/model.png

   Held output against skew across the laser edge and down the decay, from
   transistors (solid) and from the real-number model (dashed). The
   transistor runs use the extracted amplifier and the schematic of every
   other block, in the model bench's run folders of the CI run of
   signoff/isslume.toml.

.. figure:: plots/amplifier_layout.png

   The amplifier core as drawn by ``make layout`` (615 um by 293 um),
   rendered by KLayout with its default layer colours.
