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
