Design failures
===============

Each entry is a failure met while the blocks were designed or simulated, with
its cause and the fix that was made.

Amplifier gain short of 66 dB
-----------------------------

A plain folded cascode reached only 45 to 55 dB of loop gain. The sg13_lv
NMOS has an Early voltage of about 1.5 to 2 V even at L = 4 um, so the NMOS
side of the output stage set the output resistance. The input pair got
cascodes of its own, the NMOS output cascode is gain-boosted by a small PMOS
pair amplifier, and the PMOS cascodes were made long (L = 2 um). The amplify
loop gain at typical went to 70 dB.

Cascode bias resistor too short
-------------------------------

The rppd resistor that sets the cascode bias was 2.3 kohm instead of about
13 kohm, which put the output mirrors in triode. The operating point showed it,
and the resistor was lengthened.

Phase margin lost at the folding node
-------------------------------------

The gate capacitance of the PMOS cascodes added a pole at the folding node and
cost 10 to 15 degrees. The cascodes were resized to 30 um / 2 um, the output
got 1.5 pF of its own load, and the feedback switch was widened.

Capacitor units too small
-------------------------

Cs and Cf were first drawn as units of 0.667 pF, which gives Cs = 5.3 pF and a
gain of 1.3 per 20 mV step instead of 2. The inl bench showed 26 mV per step,
and the units were changed to 1 pF (8 for Cs, 4 for Cf).

Two stability cases identical
-----------------------------

An ``alterparam`` line with several assignments applied only the first one in
ngspice, so the auto-zero and amplify cases of the stability bench came out
the same. Each assignment now has its own line.

Slow recovery of the local PMOS gate line
-----------------------------------------

The local gate line of the OTA's top current sources (6 pF of gate) recharged
from 10 uA in 360 ns after PWRDN release. Its reference now carries 40 uA.

Bias diodes conducting in power-down
------------------------------------

Reference diodes whose lines are parked at the opposite rail in power-down
(VBN_DL and VB_DRV at VDDD, VBP_DL at VSS) conducted through the parking
switch. Each got a drain switch that opens in power-down.

Noise lines measured on the wrong quantity
------------------------------------------

The first noise estimate took the voltage of PD and of INT as what a switch
freezes, and integrated the amplify phase without the auto-zero weighting. It
read 158 uV. PD's pin node alone sees only 0.3 pF behind the photodiode's
200 ohm, so its voltage noise is twice that of the whole photodiode, and the
voltage of INT in amplify carries the OTA's noise through Cs. The bench now
probes the charge-weighted photodiode voltage and the split of charge across
the isolate switch, and weights both OTA phases by 2 sin^2(pi f dt), so the
OTA's flicker noise cancels as auto-zero makes it.

INT reset left a memory of the previous window
-----------------------------------------------

In the first whole-channel run the lifetime came out 6.6 % short (14.0 ns for
15 ns). INT was reset through the isolate and reset switches while the
amplifier was still in amplify, so OUT had to slew 300 mV back towards VREF
during the 48 ns reset. The summing node was still 34 mV above VCM when ISO
fell, and as it settled afterwards it pulled the floating INT 27 mV below
VRST. At the next release that error was shared onto PD, so each lit window
carried about 8 mV at OUT from the window before, while the dark window,
which follows the wake count, did not. AZ now rises at 301 + C, one cycle
after the ADC samples and before ISO rises, so INT is reset with the
amplifier in unity feedback, as the wake count already did.

Operating point lost behind parked switches
-------------------------------------------

The d_cosim outputs start at logic 0, so at the operating point RST, ISO and
AZ were all low and INT, PD and the summing node had no DC path. Gmin and
source stepping both failed and ngspice fell back on a transient operating
point that took 90 s. The whole-channel decks set nodesets on those nodes,
and the operating point now takes about 7 s.

Icarus co-simulation voided the whole-channel runs
--------------------------------------------------

With the sequencer compiled for Icarus, every timestep that ngspice rejected
after the logic had advanced made the Icarus shim print an error ("time
reversal"), which voids the run. The logic's outputs were correct, since a
rejected step never spans two clock edges at a 1 ns step limit. The
whole-channel decks load a Verilator build of the same RTL instead, whose shim
keeps no time of its own. Verilator needs --x-initial-edge, because without it
the registers whose asynchronous reset is held low from time zero are never
reset, and the prescaler started two cycles off.

Delay-line bias kicked by the stages
------------------------------------

With the starving device next to the output and the switch at the rail, the
gate-source capacitance of every starving device coupled its stage's swing
into the bias line. The kicks added up along the line, VBN_DL dropped 60 mV
and stages took up to 570 ps. The starving devices now sit at the rails and
the switches at the outputs.

Delay step spread over corners
------------------------------

A tap made of one starved inverter and one static inverter behaved like a
gate delay, because each stage is driven by the previous stage's slow ramp,
and its step spread by a factor of 2.1 between slow_cold and fast_hot. Two
starved inverters per tap, wider two-finger switches and a separate tap
buffer, which keeps the tap wire and the mux off the chain, brought the
spread to about 1.7. That is still more than the 1.3 that starving from IREF
was expected to give, and slow_cold misses the largest-step row.

Wrong subcircuit header for the delay line
------------------------------------------

xschem's own device library holds a delay_line symbol (a transmission line)
ahead of the project's folder in the library path, and the subcircuit header
takes its ports from the first symbol found. The netlist script now puts the
cell's own folder first and checks the header of every cell.

Gate-edge skew quantised by the laser's event path
--------------------------------------------------

The first gate-edge bench stepped the laser edge with a behavioural source
read by an adc_bridge, which only sees a crossing at an analog time point.
The laser edges fell on the 1 ns step grid, several windows shared one skew
and the tail had two points. The bench now drives the laser with a
continuous source with 100 ps ramps, and the sweep has one skew a window.

Co-simulation state carried across a reset
------------------------------------------

The wake bench first ran its three cases as three transients in one ngspice,
with a reset between them. The second and third cases then read 13 mV and
63 mV errors that the same cases did not show in an ngspice of their own,
because the d_cosim library keeps its state across a reset. The wake bench
now runs every case in its own ngspice process.

Power-down current over the limit at fast_hot
---------------------------------------------

The power-down bench read 5.5 uA at fast_hot against 2 uA, of which 5.3 uA
was VDDD. The synthesised sequencer (339 standard cells) and the delay line
leak that much at 85 C on the fast corner, against 0.4 uA in the plan's
budget, so no sizing could meet the row. The sequencer, delay line and tap
mux now run on VDDL behind a long-channel PMOS header that opens in
power-down (see the next two notes).

Sequencer power over its line
-----------------------------

With all six output flip-flops on the ungated 500 MHz clock the sequencer drew
412 uA in OpenSTA. The output registers now take a gated clock that only
passes the ticks holding an edge, and the window counter runs on the
prescaled clock, which brought it to 237 uA.

Setup at the slow corner
------------------------

Paths from the window counter to the output registers missed setup by up to
0.24 ns at the slow Liberty corner. The output levels are now registered one
tick ahead, and the busy flag moved onto the prescaled clock.

Kit cell models in Icarus
-------------------------

The kit's Verilog cell models do not compile in Icarus (an ifnone with an
edge-sensitive path). The netlist testbenches use a copy written at build time
without the specify blocks, with the delayed_* nets replaced by the pins.

Operating point of the active wake case
---------------------------------------

The wake case that starts powered, with PWRDN low from time zero, lost its
operating point ("timestep too small"), because the sequencer's outputs start
low and the nodesets did not hold against the initial condition on the
summing node. Every wake case now starts from an operating point in
power-down, and PWRDN is released at 20 ns where the case needs a running
macro.

Project includes left unexpanded in command benches
---------------------------------------------------

The command benches first expanded $ROOT only in their own deck, so the
sequencer include still named $ROOT/build/rtl/sequencer_cosim.so, d_cosim
failed to load it and the active run measured no window. They now inline every
project include before expanding $ROOT.

Gate-edge fit stopped by an overshoot
-------------------------------------

At slow_cold the held output undershoots past the laser edge before its final
approach, so the derivative changes sign and the first fit had three tail
points. The post script now fits the last run of the derivative that keeps
one sign, treating slopes under 2 % of the largest as flat.

Skew bench operating point at slow_cold
---------------------------------------

The skew bench's operating point came out NaN at slow_cold until
.option rshunt=1e12 was added, which adds about 2 nA to each node.

ADC switch that barely conducted
--------------------------------

The benches modelled the ADC's input as an NMOS switch of 2 um / 0.13 um with
its gate at VDDD. At slow_cold, with OUT at 0.72 V, that switch had under
0.4 V of gate drive and barely conducted, so the held figures were read on
OUT instead of on the capacitor that the ADC converts, and the stability bench
lost its phase margin at the top of the range. The ADC's input is now a CMOS
sampling gate (NMOS 6 um, PMOS 12 um, both 0.13 um) whose worst on-resistance
at slow_cold is 5.4 kohm near OUT = 0.55 V, so its 1 pF settles to 0.01 %
well within HOLD's 100 ns, and every held figure is read on that capacitor at
HOLD's fall.

Parked bias lines leaked in power-down
--------------------------------------

With the logic on VDDL the power-down current fell from 5.54 uA to 2.32 uA at
fast_hot. VBN_DL, still parked at VDDD, leaked 1.56 uA through the gates of
the delay line's starving devices once VDDL had collapsed, and VB_DRV leaked
0.1 uA into the reset driver. Both lines now park at VSS, and the power-down
current is 0.43 uA.

Delay line undefined after a cold wake
--------------------------------------

With VBN_DL parked at 0 V, the delay line rose with VDDL but could pull no
node low. About 50 ns later every stage resolved at once and ngspice stopped
with "timestep too small". VBN_DL is now precharged for about 30 ns after
PWRDN release.

INT's dark reset left a memory
------------------------------

At slow_cold the 24-cycle dark reset left INT 1.7 mV short of VRST, and the
isolate's charge injection added 2 mV, so steady windows started 3.5 mV below
VRST while the first window after a wake, whose reset is much longer, started
at VRST. That difference between the first sample and the settled ones is
what missed the wake row at slow_cold and fast_hot in the first cut. The same
short reset left 1.8 mV at OUT (3.9 mV at slow_cold) in the
dark window after a tenfold overload. ISO now stays high from 303 + C to
cycle 490 of every window, and the overload residue is under 0.1 mV at every
corner.

ADC capacitor's old charge kicked OUT
-------------------------------------

After a power-down in mid-integration the ADC's 1 pF still held a voltage
386 mV away from the next sample. At slow_cold OUT had not recovered from
that charge sharing 100 ns after HOLD rose, and the first sample was 2.1 mV
off. HOLD now rises at 200 + C, so the kick settles while GATE is still open,
and the ADC samples at HOLD's fall as before (0.013 mV off).

Cold wake left the summing node short
-------------------------------------

From a summing node at 0 V after a long power-down, the OTA had only 100
cycles (AZ at count 200, ISO falling at count 300) to restore it. At
slow_cold it was still 24 mV short, the floating INT followed it through Cs,
and the first sample was 6.8 mV high. AZ now rises at count 100 of the wake
count and ISO stays high to count 390, and the wake row reads 1.745 us at
slow_cold.

Per-edge sequencer load too slow in the wake deck
-------------------------------------------------

Drawn as a current pulse at every clock edge, the sequencer's charge on VDDL
took 8 CPU minutes for 2.1 us at slow_cold. The wake deck draws the same
charge as its cycle average, and the skew bench keeps the per-edge pulse.

Read noise over the limit at fast_hot
-------------------------------------

The OTA's top current sources (gm/Id of 15 at 50 uA) had more
transconductance than the input pair (gm/Id of 16), and the bottom mirrors ran
in weak inversion, so the OTA's excess noise factor was near 2.6 and the read
noise reached 92.0 uV at fast_hot with the CMOS ADC gate. The sources and
mirrors now run in moderate inversion at L = 1 um, the input pair is
96 um / 0.5 um on a 100 uA tail, and the output load is 3 pF. The extracted
amplifier reads 74.2 uV at fast_hot.

CMOS ADC gate raised the noise
------------------------------

Replacing the NMOS-only ADC switch by the CMOS gate raised the read noise from
82.5 uV to 88.4 uV at typical and from 62.7 uV to 88.6 uV at slow_cold. The old
switch's high resistance at the weak corners had low-pass filtered the OTA's
noise before the ADC's capacitor, which was a flaw of the bench and not a
property of the macro.

Auto-zero phase margin at slow_cold
-----------------------------------

The feedback switch's resistance and the summing node's 6 pF made a pole near
the 11 MHz unity-gain frequency, and auto-zero lost its margin at slow_cold.
The two feedback switch devices were doubled in width.

Stability bench fell back on a transient operating point
--------------------------------------------------------

INT and PD float in every switch state of the stability bench, so the
operating point was only found by ngspice's transient fallback. The bench now
sets nodesets of the parked auto-zero state and .option rshunt=1e12.

Magic contacts lost under later metal
-------------------------------------

Metal painted after a contact erased the contact in Magic, so the first GDS
had no vias. Contacts are now painted last. Labels placed at centres on a
2.5 nm grid also gave contacts of 0.195 um with no cut, so labels are placed
by their corners.

Two layout instances with one name
----------------------------------

Unit devices named MB2 and MB3 in the layout clashed with bias devices of the
same names, so a cell selection picked the wrong instance and the extracted
netlist shorted most nets together. The units were renamed.

Kit device generator settings and DRC
-------------------------------------

The generator's own Metal2 on source and drain and its short gate patches
broke M2.b and M2.d, a guard ring without a bottom gate contact broke pSD.i
and pSD.j, and NMOS without rings broke the latch-up spacing. Devices are now
drawn without the generator's source and drain vias, with pads of their own,
bottom gate contacts and a Metal1 tab to each ring.

Wiring capacitance on the fold nodes
------------------------------------

Full-width routing tracks put 0.3 pF on each fold node, and the extracted
amplifier's phase margin fell to 59.2 degrees at slow_cold. Tracks now span
only their own columns and cross between channels on a free column, which
leaves about 60 fF on each fold node and 68.4 degrees.

Resistor lost in extraction
---------------------------

Magic writes the rppd resistor without its EXTBlock layer, so LVS saw no
resistor. A KLayout step (layout/extblock.py) adds the layer to the GDS.

INL bench over its CPU share
----------------------------

On the extracted amplifier the inl bench took 4.2 CPU minutes at slow_cold.
The 15 ns decay case now steps by two units in six windows with a 4 ns
transient step. Shorter windows of 560 ns were tried first and rejected,
because they shortened auto-zero and raised INL at slow_cold to between
0.14 % and 0.33 %.

Planted fault that broke extraction
-----------------------------------

The first planted layout fault drew the output load's units as dummies, which
shorted OUT to VSS through the load's via stack, and extraction crashed
instead of failing a row. It was replaced by a fault that leaves out the via
stack to OUT, which the stability row catches at every corner.

Largest skew step over the limit at slow_cold
---------------------------------------------

Two starved inverters a tap, with starving devices of about 100 uA behind
2.4 um switches, let the switches and the drain charge of the starving devices
set the edges, and the largest step read 143 ps at slow_cold. Each stage is
now one starved inverter into a restoring inverter whose gates are the
stage's load, with the delay-line diodes drawn as single fingers of the
starving devices so that the mirror ratio holds at every corner. The largest
step is 136 ps at slow_cold, still over 130 ps, because the restoring inverter
and the switch turn-on make up about 45 % of each step and slow down like
ordinary CMOS. Three recorded attempts are listed with the open row.

Delay-line mirror ratio moved with the corner
---------------------------------------------

A diode of 0.25 um against starving fingers of 2 um gave 157 uA, 181 uA and
137 uA at typical, slow_cold and fast_hot for a nominal 160 uA. Diodes of the
same finger as the starving device fixed the ratio.

Skew steps alternated with the clock phase
------------------------------------------

With 7 ns slots in the skew bench, odd and even codes met the sequencer's
ripple on VDDL at different clock phases, and the steps alternated between
81 ps and 106 ps at typical. The slots are now 8 ns (four clock periods) with
RST falling just after a clock edge.

Skew bench lost the last code
-----------------------------

At slow_cold the first new skew bench ended before code 31 reached RST_G, and
the post script found 31 falls. Lengthening the run then gave 33 falls of IN,
because the pulse source kept repeating. The run now extends past the last
slot and the source stops after 32 pulses.

Numerical scatter of the skew bench
-----------------------------------

At reltol 1e-3 single steps moved by up to 4 ps at typical and 6 ps at
slow_cold against reltol 1e-4, and the slow_cold mean step rose by 3 ps. The
trapezoidal method at 1e-3 was far worse (steps of 94 ps to 191 ps), so the
bench stays on gear. With the sequencer's stimulus and the 20 ps step, reltol
1e-3 moved single steps by 3 ps to 9 ps and read a smallest step of 64.94 ps
at fast_hot, where 1e-4 reads 69.82 ps and 1e-3 with a 10 ps step 69.69 ps.
The bench now runs at 1e-4, 11 to 14 minutes a run with three to five other
runs beside it, against about 7 at 1e-3.

Insertion delay near its limit at slow_cold
-------------------------------------------

The insertion delay read 1.41 ns at slow_cold, because the tap mux alone
takes 0.96 ns over six levels. Mux devices four times wider gained only 6 %,
so the tap buffer was doubled instead, which gives 1.36 ns.

Whole-channel decks at reltol 1e-3
----------------------------------

The whole-channel decks run at reltol 1e-3 to save time and had never been
compared with 1e-4. ``make accuracy`` ran the first two windows of the channel
deck at both settings at typical, on the extracted amplifier and the
power-gated macro:

.. list-table::
   :header-rows: 1

   * - Window
     - Held at reltol 1e-3
     - Held at reltol 1e-4
   * - dark, COARSE 8
     - 298.94 mV
     - 298.93 mV
   * - lit, COARSE 8
     - 595.36 mV
     - 595.10 mV

The lit window differs by 0.26 mV at OUT, 0.065 % of full scale, which is
more than the 0.05 % allowed for the simulator's tolerance. The same
comparison on the first cut had given 0.0035 %. The decks were moved to
reltol 1e-4, but the wake bench's power-down case then lost its operating
point at slow_cold ("timestep too small") and the channel run at fast_hot went
past its 6 CPU minutes, so the decks stay at 1e-3 and the difference is
listed as open.

Held samples read inside the switch's glitch
--------------------------------------------

Every held figure was read on the ADC's capacitor at the instant HOLD crossed
half its swing. At that instant the sampling gate is half off, and the
charge it injects is still arriving. In the wake bench's cold case at
typical, OUT was 634.9 mV just before the edge, the reading at the crossing
632.4 mV, and the capacitor held 637.8 mV once the gate was open. Figures
taken as differences of samples (lifetime, wake, gate edge) were not moved,
but an absolute held output carried an error that depended on where the
crossing fell in the glitch. The capacitor is now read 1 ns after the
crossing, when the gate is open and AZ has not yet moved OUT, which is the
value that the ADC converts. Because the pedestal rises with OUT's level, the
whole channel's lifetime error moved in the next CI run from 0.091 % to
0.191 % at typical and from 0.164 % to 0.313 % at fast_hot, within its limits.

Sequencer flow: prescaled paths timed as one cycle
--------------------------------------------------

In the flow bench's runs while the constraints were written, the first
routed sequencer missed setup by 1.6 ns at the enable of the target
register's clock gate. Paths among the registers and clock gates
under the prescaled clock were timed as single 2 ns cycles, although they
see one edge in four cycles. They now carry a multicycle of 4 for setup and
3 for hold. The path from the window-load registers (COARSE and READY) into
the output registers missed setup by 0.67 ns at the slow corner for the same
reason and got the same multicycle, because those registers change only at
window cycle 0 and no output edge depends on them in the following ten
cycles. That argument is written beside the constraint and is not checked
by a timing simulation.

Sequencer flow: placement and inputs
------------------------------------

In the same flow bench runs, detailed placement failed at the clock-tree
stage: the speed-oriented
mapping gave 6,500 um2 of cells in a 9,400 um2 core before the hold buffers
were added. The flow now maps for area (ABC_AREA). Inputs with a 1 ns
budget into registers whose clock arrives 1.1 to 1.3 ns late at the slow
corner needed three delay cells each for hold and then missed setup by
23 ps, so COARSE and FINE_IN now have a 0.5 ns budget.

Sequencer flow: clock tree power
--------------------------------

With the stock clock tree (28 sg13g2_buf_4 on the nine gated clock nets),
the routed sequencer drew 547 uA in OpenSTA at typical (make seq-power on
that flow run's netlist), which would have put the macro at about
0.81 mA against 0.7. Only clk_load (13 sinks, over the Liberty fanout limit
of 8) now gets a tree. Every other clock net has eight sinks or fewer and is
driven by its clock gate alone. The routed sequencer draws 220.1 uA.

Model parameters read into the wrong variables
----------------------------------------------

The first model read its parameter file through a ``case`` statement on a
string. Icarus 13 compares strings of unequal length wrongly there (its
runtime reports a width mismatch) and took the wrong branch, so every
parameter landed in another variable and the first model bench printed an
error of 18 % of full scale. The parameters are now matched by an if-else
chain with ``==``.

Model: charge sharing skipped at release
----------------------------------------

The model shared PD's charge with INT on the falling edge of a continuously
assigned reset signal, which fired before the isolate signal had been
updated in the same time step, so the sharing never happened. The sharing
now follows the delayed reset itself and tests ISO and GATE directly.

Model gain run: isolate switch parked in the light
--------------------------------------------------

In the model bench's gain block run, the isolate switch's start-up park
lasted until 5 ns and joined INT to PD while the laser was on. INT was left
28 mV low, which showed as a false offset of -7.4 mV. The park now ends at
0.5 ns, before the light.

Model: release delay with its sign reversed
-------------------------------------------

The edge fit returned the reset switch's opening time after RST_G with its
sign reversed against the model's use of it, and the test case that checked
the fit built its records with the same reversal, so it passed. The model
still matched typical through a fitted lead, but held 29 mV high after the
edge at slow_cold (539.7 mV against 510.5 mV on transistors). The sign is
corrected, and the test case now builds its records the way the model uses
the figure.

Model gain run: ADC pedestal taken as amplifier offset
------------------------------------------------------

Reading the gain block run on the ADC's capacitor put the sampling gate's
pedestal (1.4 mV to 3.4 mV at typical, rising with level) into the
amplifier's offset and gain. OUT is now read 0.5 ns before HOLD's fall in the
gain and edge runs, and the pedestal is a model parameter from its own block
run, which drives OUT from 0.3 V to 0.7 V through the ADC's input.

Model sweep: no operating point with KLU at slow_cold
-----------------------------------------------------

KLU, which saves about 15 % of the transistor sweep's analysis time, rejected
the singular matrix that the tap mux's floating nodes give at slow_cold. The
model bench's channel deck now shunts every node with 1 Tohm (rshunt), which
moves INT by nanovolts.

Sequencer co-simulation: cycles gained after rejected steps
------------------------------------------------------------

With the 500 MHz clock made by a d_osc in the event domain, every clock edge
was an input event of d_cosim, and the analog steps of the whole-channel
decks (up to about 100 ns between the sequencer's edges in the model bench's
sweep) spanned many of them. d_cosim runs the logic through the edges of a
step before ngspice has accepted it and cannot take them back. After a
rejected step the edges were passed in again, and the logic took some of them
as new cycles. The log showed "XSPICE time is behind vtime", but nothing
checked the edges. On the model bench's sweep at fast_hot the first and
third windows came out 499 cycles long and every later edge early, so the
third window was held as if at COARSE 2 (686.5 mV against the model's
509.7 mV). The channel deck at the three corners and the sweep at typical
were clean. An output delay of 100 ps or 500 ps did not cure it.

The clock is now made inside the Verilator build (rtl/sequencer_cosim.sv,
built with --timing), so no clock edge crosses d_cosim. Verilator keeps its
own time, and a step that ngspice rejects sends the logic's time back without
running any edge again. The warnings remain (6 to 9 a run), so every
co-simulated run now passes an edge audit (scripts/edge_audit.tcl), which
compares each of the sequencer's edges with the cycle that the RTL's levels
function gives it, and a run that fails is void.

The set-ups tried, each judged by the audit:

.. list-table::
   :header-rows: 1

   * - Set-up
     - Audit
   * - d_osc clock, output delay 20 ps (as landed)
     - void: model sweep at fast_hot, 8 warnings, two windows of 499 cycles; channel clean at the three corners (2, 6 and 8 warnings)
   * - clock inside the Verilator build, output delay 20 ps
     - clean at typical, slow_cold and fast_hot: model sweep (8 to 10 warnings), channel (6, 8 and 2), active (3, 2 and 2), wake's three cases (2 to 3, 2 to 6 and 2 to 5), seq_cosim (0 at each); typ (3) and accuracy (4 and 7) at typical
   * - the same with a 10 ns .tran step on the whole-channel decks
     - clean on the channel at fast_hot, but its late held sample moved by 0.7 mV and the run took no less CPU time, so the decks stay at 1 ns

Model: release snapped to the previous event
--------------------------------------------

The model integrated each interval with the switch states of its end, so the
interval that ended at the reset switch's opening was integrated as if the
switch had been open all along. The release fell back to the previous event,
which while the fluorescence glows is the light module's 0.1 ns step, and
held output near the gate edge moved in steps of 18 mV (100 ps of the
laser's 1 mA). Each interval is now integrated with the states taken at its
start, and every switch change ends an interval. On the records of the model
bench's fast_hot run (clock inside the logic), the agreement went from
4.666 % to 0.365 % of full scale with no other change.

Model: held output before the gate edge
---------------------------------------

With the release no longer snapping to the last event, the model still held
less than the transistors at the sweep's point before the edge (laser on
through the release): 7.6 mV at typical and 2.4 mV at slow_cold, against
1.2 mV at fast_hot. The model takes that point's charge from the edge run's
windows lit through the release. The reset switch stops conducting at the
same instant after RST_G's mid fall in the edge run and in the channel
(27.4 ps and 27.0 ps ahead of it at typical, 40.9 ps and 40.7 ps at
slow_cold), and the channel's RST_G and laser drive fall within 3 ps of the
model's times at typical, so neither the release instant nor the timing
explains it. Moving the edge run's lit windows to the sweep's own skew
(0.21 ns at typical instead of 0.27 ns) left their charge unchanged, and
putting the point in the second window instead of the first took 1.5 mV off
the difference. The cause is not found. The model's release is now the
instant at which the switch's current falls to half in the edge run, with the
one-pole deficit scaled to the fit, which brought slow_cold from 4.9 % to
1.44 % of full scale.

Fine step with a half-VDDL trip
-------------------------------

The first stage built to the plan discharged a 4.1 fF MIM capacitor and the
gates on B with 25 fingers of the VBN_DL diode (about 250 uA) through a
swing from VDDL to the trip of a balanced restoring inverter (0.51 to 0.52 of
VDDL at every corner). The skew bench read a mean step of 109.6 ps at
typical, 149.4 ps at slow_cold and 85.7 ps at fast_hot (schematic), and the
stage breakdown gave an unstarved share of 0.56 at typical. In this kit an
inverter with a fanout of one takes 26 ps at typical and 42 ps at slow_cold,
and a restoring inverter fed by a ramp of 8 mV/ps needs its input 0.2 V to
0.3 V past its trip before its output swings, so switch turn-on and the
restoring inverter took 55 ps to 65 ps of each step at typical over every
sizing tried (inverters of 1 um to 12 um, switches of 1 um to 8 um, positive
feedback from the output into N or through a capacitor from the tap).
A step of 92 ps then leaves the starved part well under half of the step,
and an unstarved share of 0.25 was not reached. The line now runs its
starving devices at a lower current density behind wider switches (see the
next note). It reads steps of 83.6 ps to 94.4 ps at typical, 112.3 ps to
125.8 ps at slow_cold and 67.5 ps to 77.6 ps at fast_hot with an unstarved
share of 0.61 at typical (skew bench, schematic), inside the rows' limits
but not inside 72 ps to 118 ps, so the spread is listed with the open rows.

Starving current set by the switch
----------------------------------

With 2 um to 4 um switches the switch, not the starving device, set the
current at slow_cold: in a 12-stage run N sat at 0.12 V to 0.16 V, the
starving NMOS left saturation, and the current came out 14 % below typical
and 24 % below fast_hot. On the skew bench this stretched the starved part of
the step by 22 % at slow_cold instead of leaving it flat. The switches are
now 6 um, the starving NMOS has 56 fingers at about 3.5 uA each, and the
VBN_DL diode is four short fingers, which held the current within 2 % over
the three corners in the 12-stage run.

Skew bench lost the stage's nodes
---------------------------------

The first skew run with the stage breakdown stopped at its write command,
because ngspice read the node name xline.x[16] as the vector xline.x with an
index. The bench now saves and writes the stage's nodes by their quoted
names, which the raw file keeps as v("xline.x[16]").

Skew bench operating point at typical
-------------------------------------

With the new line, the skew bench's operating point failed gmin and source
stepping at typical and fell back to ngspice's transient operating point,
which then stopped with "timestep too small". Run alone, the bias block and
the delay line each converged at once. With the 1 Tohm shunts on every node
(rshunt), added for the first line at slow_cold, the fallback stayed at
typical even with the starts of VBN_DL and VBP_DL moved to their new values
(0.45 V and 0.55 V). Without the shunts and with those starts, the operating
point converged by gmin stepping at the three corners and the three
crossings, but two of the eight mismatch draws at typical came out NaN. With
shunts of 10 Gohm the operating point converges by gmin stepping at the
three corners, the three crossings and both of those draws (operating-point
runs of the skew deck).

Transient operating point of the linearity and channel benches
---------------------------------------------------------------

At slow_cold the linearity bench found its operating point only through
ngspice's transient fallback, and the channel bench did too (90 s of each
run), because the auto-zero phase logic in the amplifier is bistable at DC
and, in the channel, INT floats while the sequencer's outputs start low. Both
benches now set nodesets of the bias lines and of that logic, and shunt every
node with 1 Tohm, so gmin stepping converges at every corner. In the channel
INT then starts near ground, and the wake count resets it to VRST long before
the first window (lifetime error 0.184 % at typical and 0.062 % at
slow_cold on the channel bench, against 0.191 % and 0.064 % before).

Fine step outside its limits at ff, 1.32 V, 0 C and ss, 1.08 V, 85 C
----------------------------------------------------------------------

The three corners pair fast transistors with 85 C and slow ones with 0 C, so
neither end of the step's range was run. The skew bench of the time read a
smallest step of 64.27 ps at ff, 1.32 V, 0 C and a largest of 135.86 ps at
ss, 1.08 V, 85 C. The largest step came from the bench's stimulus (next
note): with the sequencer's stimulus the same circuit reads 123.12 ps there
at reltol 1e-4.
The smallest step is the circuit's. The VBN_DL diode's 0.2 um fingers,
against the line's 0.5 um, give 25 % (ff) to 30 % (ss) more current at 0 C
than at 85 C in DC runs of the mirror, and at ff, 1.32 V the inverters are
fastest as well. With the sequencer's stimulus the step reads 64.24 ps to
66.97 ps there.

Attempts, with the skew bench of the time on the schematic:

1. Header of 800 um and 40 pF on VDDL, diode unchanged: largest step
   122.0 ps at ss, 1.08 V, 85 C, but smallest 63.1 ps at ff, 1.32 V, 0 C.
2. As 1, with a diode of two fingers of the line's own device, for a current
   that does not move with temperature: 67.5 ps at ff, 1.32 V, 0 C, but
   63.1 ps at fast_hot and 135.1 ps at slow_cold, since cold was now the slow
   end.
3. As 1, with four 0.4 um fingers at 0.3 um: 70.9 ps and 132.5 ps at the two
   crossings, the current too low.
4. As 1, with four 0.325 um fingers at 0.35 um and a minimum inverter on the
   header's gate (in-rush 6 mA to 10 mA): 69.0 ps at ff, 1.32 V, 0 C,
   121.05 ps at ss, 1.08 V, 85 C (CI run of 6905f19). This attempt failed on
   the model's agreement, which is listed as open: 2.221 % of full scale at
   typical, 1.743 % at slow_cold and 0.629 % at fast_hot, against 2.149 %,
   1.435 % and 0.336 % before. The header alone gave 1.959 / 1.793 / 0.659
   and the diode alone 1.713 / 1.616 / 0.318, so each half worsened
   slow_cold by more than a tenth. It also took the power-down current from
   0.461 uA to 0.609 uA. Both blocks are back at their former sizes: header
   200 um by 0.5 um in 20 fingers, 20 pF on VDDL, header driver 2 um and
   1 um, VBN_DL diode 2 um by 0.2 um in four fingers, and the skew bench's
   shunts back at 10 Gohm (the diode of attempt 4 had needed 1 Tohm).

The smallest step at ff, 1.32 V, 0 C stays missed and is listed as open.

Skew bench stimulus unlike the sequencer's
------------------------------------------

The skew bench released a code every 8 ns, held RST low for 1 ns and set
FINE 1.1 ns before the release, with a time step of up to 500 ps. Only code 0
met a quiet line. Every later code met a line and a VDDL still recovering
from the code before, and the rising edge chased the released one down the
line. On the sequencer a window lasts 500 cycles, FINE is loaded well before
the release and RST stays low for 100 cycles. The bench now gives every code
a 24 ns slot, holds RST low for 12 ns, sets FINE 6 ns before the release and
holds the time step to 20 ps. On the same circuit the largest step at ss,
1.08 V, 85 C fell from 135.86 ps to 124.61 ps at the bench's reltol of 1e-3
and reads 123.12 ps at the 1e-4 that it now uses.

Gate-edge tail fit faster than the photodiode
---------------------------------------------

The gate-edge bench fits the tail of the held output over its skew sweep. At
slow_cold it read 161 ps, and at four crossings 121 ps to 196 ps, under the
200 ps that the photodiode's 200 ohm and 1 pF allow alone, because at
slow_cold the tail follows the amplifier's settling after AZ's fall rather
than the photodiode's recovery. The figures under 200 ps are withdrawn from
the datasheet and the crossings table. The bench itself is not mended: a fit
to the charge collected at INT is not built, and the row is listed as open.
