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
     - 32 current-starved inverter stages on VDDL, one tap each, biased from
       the bias block.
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
     - PMOS header (200 um by 0.5 um) from VDDD to the logic rail VDDL, with
       the timed release of the sequencer's park.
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
only once VDDL has settled within 1 % of VDDD, 48 ns to 88 ns after the
release over the corners (read from the waveforms of the wake bench's cold
case, not printed by a bench). After the park's release, and after RST_N is released, the sequencer
counts 400 cycles before the first window. AZ rises at count 100, ISO falls at
count 390 and READY rises with the first LASER at count 400. The first sample
is taken 1.40 us plus 2C ns after the park's release. After the supplies ramp, RST_N must stay
low until 5 us after the start of the ramp, so that the bias has settled before
the wake count runs.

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
       open its switch within 1.5 ns of it.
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

Figures from the CI run of ``signoff run signoff/isslume.toml`` at typical
(tt, 1.2 V, 27 C) and at the worse of slow_cold (ss, 1.08 V, 0 C) and
fast_hot (ff, 1.32 V, 85 C). The amplifier is simulated from its extracted
layout and every other block from its schematic, except the fine-skew rows,
whose bench holds no amplifier. The read noise is a .noise estimate at 85 C.
Values that miss their limit are marked.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Characteristic
     - Limit
     - Typical
     - Worst corner
     - Unit
   * - Read noise at INT, per sample, 85 C
     - 90 max
     - 72.3
     - 74.2
     - uV rms
   * - INL at the hold instant, of 200 mV at INT
     - 0.2 max
     - 0.037
     - 0.086
     - % FS
   * - Gate-edge time constant
     - 500 max
     - 286
     - 324
     - ps
   * - Fine skew step
     - 65 to 130
     - 83.5 to 97.5
     - 65.8 to 136.6 (missed at slow_cold)
     - ps
   * - Fine skew range, code 0 to 31
     - 2000 min
     - 2777
     - 2167
     - ps
   * - Insertion delay, code 0
     - 1.5 max
     - 0.84
     - 1.37
     - ns
   * - Wake-up, PWRDN release to a settled first sample, COARSE 127
     - 2 max
     - 1.717
     - 1.745
     - us
   * - Power-down current, VDDA, VDDD and IREF, CLK stopped, fast_hot
     - 2 max
     -
     - 0.461
     - uA
   * - Active current, one window per microsecond
     - 0.7 max
     - 0.494
     -
     - mA
   * - Amplifier phase margin
     - 60 min
     - 74.6
     - 68.4
     - deg
   * - Bias settling from a 1 us supply ramp
     - 5 max
     - 1.01
     - 1.09
     - us
   * - Offset after auto-zero at INT, sigma of 8 samples
     - reported
     - 0.025
     -
     - mV

The insertion delay comes from the skew bench's separate print at each
corner, and the offset from eight mismatch samples at typical.

Characteristic curves
---------------------

The curves are drawn by ``make plots`` from the run folders of the CI run of
``signoff run signoff/isslume.toml`` (build/signoff/isslume/spec), which it
lists as it reads them. The gnuplot scripts are kept beside the pictures in
doc/plots.

.. figure:: plots/fine_skew.png

   Delay from the fall of IN to the release of RST_G against the FINE code,
   insertion delay included, as the skew bench's post script measures it. Every
   block is simulated from its schematic, in the skew bench's run folders of
   the CI run of signoff/isslume.toml.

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
   has no bar. The .noise estimate uses the extracted amplifier and the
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
