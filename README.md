# Isslume

Isslume is a hard macro on IHP SG13G2, built only from 1.2 V sg13_lv devices,
that reads one photodiode of a fluorescence-assay biochip in time-gated mode.
The photodiode is held in reset while the excitation laser is on, and
integration starts at a programmable skew after the laser turns off, so the
laser's own light is rejected and the fluorescence decay is sampled. The
charge on the integration node (INT) is handed to the chip's ADC by an
auto-zeroed switched-capacitor amplifier with a gain of 2. A 500 MHz
sequencer times every phase, and PWRDN drops the macro to leakage.

```
             LASER                     VRST VREF VCM  IREF  PWRDN
               ^                          |    |    |     |     |
  CLK ----> +-----------+  RST   +------------+ +----------------------+
  RST_N --> | sequencer |------->| delay_line | |         bias         |--> every block
  PWRDN --> |  (logic)  |        |  32 taps   | +----------------------+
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
```

## Results

Every figure below comes from the CI run of `make check` on a clean clone of
the code that this table describes (`signoff run signoff/isslume.toml`).
"Extracted" means that the amplifier was simulated from its extracted layout
(capacitance only) and every other block from its schematic. The sequencer
runs as RTL under d_cosim with its output stages as transistors, and every
run that co-simulates it audits its edges against the RTL's cycles. The worst
corner is given where the row holds at every corner. Rows that miss are
listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Source | Status |
|---|---|---|---|---|---|
| read noise at INT, 85 C | 90 uV max | 72.3 uV | 74.2 uV (fast_hot) | extracted, .noise estimate | met |
| read noise, stretch | 70 uV max | 72.3 uV | 74.2 uV (fast_hot) | extracted, .noise estimate | stretch, missed |
| INL at the hold instant | 0.2 % FS max | 0.037 % | 0.085 % (fast_hot) | extracted | met |
| gate-edge time constant | 500 ps max | 286 ps | 324 ps (fast_hot) | extracted | met |
| fine skew, smallest step | 65 ps min | 83.4 ps | 69.8 ps (fast_hot) | schematic | met |
| fine skew, largest step | 130 ps max | 88.5 ps | 116.2 ps (slow_cold) | schematic | met |
| fine skew range | 2000 ps min | 2626 ps | 2188 ps (fast_hot) | schematic | met |
| fine skew at ff, 1.32 V, 0 C: smallest step | 65 ps min | | 64.2 ps | schematic | **fails**, listed as open |
| fine skew at ff, 1.32 V, 0 C: largest step, range | 130 ps max, 2000 ps min | | 67.0 ps, 2013 ps | schematic | met |
| fine skew at ss, 1.08 V, 85 C: smallest step, largest step, range | 65 ps min, 130 ps max, 2000 ps min | | 117.5 ps, 123.1 ps, 3713 ps | schematic | met |
| smallest step, 8 mismatch samples | 65 ps min | 68.2 ps | | schematic | met |
| largest step, 8 mismatch samples | 130 ps max | 108.0 ps | | schematic | met |
| range, 8 mismatch samples | 2000 ps min | 2568 ps | | schematic | met |
| wake-up to a settled first sample, COARSE 127 | 2 us max | 1.719 us | 1.745 us (slow_cold) | extracted | met |
| power-down current, fast_hot, CLK stopped, VDDA, VDDD and IREF (VCM and VREF not included) | 2 uA max | | 0.461 uA | extracted, sequencer as standard cells | met |
| active current, typical | 0.7 mA max | 0.487 mA | | extracted, routed sequencer in OpenSTA | met |
| lifetime from the whole channel, typical | 2 % max | 0.184 % | | extracted | met |
| lifetime from the whole channel | 3 % max | 0.184 % | 0.314 % (fast_hot) | extracted | met |
| amplifier phase margin | 60 deg min | 74.6 deg | 68.4 deg (slow_cold) | extracted | met |
| bias start-up, bias cell with the amplifier (delay line and tap mux not connected) | 5 us max | 1.01 us | 1.09 us (slow_cold) | extracted | met |
| offset after auto-zero, sigma | reported | 0.025 mV | | extracted, 8 samples | reported |
| model against transistors | 1 % FS max | 2.149 % | 2.149 % (typical) | model and extracted | missed at typical and slow_cold |
| lifetime from the model, stretch | 5 % max | 0.023 % | 0.023 % (typical) | model | stretch, met |
| sequencer testbench failures | 0 | 0 | | RTL and model in Icarus | met |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| setup slack, slow and fast, 5 % derate | 0 ns min | | 0.483 ns (slow) | routed sequencer | met |
| hold slack, slow and fast, 5 % derate | 0 ns min | | 0.126 ns (fast) | routed sequencer | met |
| routing and antenna violations | 0 | | 0 | routed sequencer | met |

The amplifier's own configuration, `signoff/amplifier.toml`, ends SIGNOFF PASS
in the same run: zero DRC errors, an LVS match, extraction, its LEF, and its
phase margin at every corner. signoff/isslume.toml ends SIGNOFF OPEN, with
two failed rows, both listed in signoff/pending: the model's agreement
(2.149 % of full scale at typical, 1.435 % at slow_cold and 0.336 % at
fast_hot) and the smallest fine skew step at ff, 1.32 V, 0 C, which fails
at 64.2 ps against 65 ps. Its four planted faults are caught. Every
co-simulated run passed its edge audit at every corner, with 2 to 13 d_cosim
warnings a run. The active current is 267.2 uA of analog
blocks and output stages from a transistor run of two windows and 220.1 uA
of sequencer logic from OpenSTA on the routed netlist with its extracted
parasitics. These figures come from the CI run of commit d9364f5; the commits
after it change only documents, the plots, a comment in the skew bench and
the text of signoff/pending.
The model's
agreement is given point by point in the datasheet, the crossings are in
doc/crossings.rst, and the long lifetime run on the model is in
doc/lifetime.rst.

## Running it

The project needs the tools of an IHP SG13G2 analog flow on the PATH: ngspice
with its XSPICE code models (d_cosim), Verilator (the whole-channel decks load
a Verilator build of the sequencer through ngspice's vlnggen), Icarus Verilog
for the logic testbenches and the model, xschem, Magic, Netgen, KLayout with
its Python module (`PYTHON_EXE`), Yosys, OpenSTA (`sta`), OpenROAD with the
stock OpenROAD flow scripts (`FLOW_HOME`), a C++ compiler, Tcl 8.6 with
tcllib, and `signoff`, the sign-off command that judges every figure against
the specification's limits. `make plots` also needs gnuplot (Debian's
gnuplot-nox). The kit is found through `PDK_ROOT`. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

The Verilator build of the sequencer makes its own 500 MHz clock (rising at
1 ns and every 2 ns after), so no clock edge crosses d_cosim. d_cosim cannot
take back a time step that ngspice rejects, and with the clock passed in from
the event domain a rejected step could add a cycle without any error. Every
co-simulated run therefore passes its record through an edge audit
(scripts/edge_audit.tcl): each window from one LASER rise to the next with
READY high must be exactly 500 cycles, each edge of LASER, RST, AZ, GATE, ISO
and HOLD must land on the cycle that the RTL gives it for the window's
COARSE, and the wake count must last 400 cycles from the synchronised PARK_N
release, within one cycle. A run that fails the audit gives no figure, so its
row fails. Each run also prints its count of d_cosim's "XSPICE time is behind
vtime" warnings, which the audit shows to be harmless in the present set-up.

| Command | What it runs |
|---|---|
| `make typ SKEW=12` | the whole channel at typical, prints the held output (about 8 CPU minutes) |
| `make check` | the test command: builds everything, runs the Tcl tests and `signoff run` on every configuration in signoff/ |
| `make corners` | `signoff run signoff/isslume.toml`: the three corners and the fixed-seed mismatch rows |
| `make layout` | draws the amplifier core with Magic into build/layout and writes its LEF |
| `make drc`, `make lvs`, `make pex` | signoff's checks of the drawn amplifier (signoff/amplifier.toml) |
| `make layout-png` | renders doc/plots/amplifier_layout.png from the GDS with KLayout |
| `make seq` | the self-checking sequencer testbench around the channel model and the Icarus reset test on the RTL and the synthesised netlist, then the OpenROAD flow and the testbench on the routed netlist |
| `make model` | the model bench at the three corners: block runs, the model and the transistors over one skew sweep, and their agreement |
| `make lifetime` | the long lifetime run on the model, written to doc/lifetime.rst (not in CI) |
| `make plots` | the datasheet's curves in doc/plots from the run folders of the last `signoff run` (gnuplot and KLayout, not in CI) |
| `make crossings` | each block's shortest bench at the crossings, written to doc/crossings.rst (not in CI) |
| `make accuracy` | the channel deck's first two windows at reltol 1e-3 and 1e-4 (not in CI) |

`make check` is what CI runs (`.ci/run` installs the distribution packages,
checks for the other tools and calls it). It netlists the xschem cells into
`build/design`, draws the amplifier's GDS and LEF, compiles the sequencer for
d_cosim, synthesises it onto the kit's standard cells, routes it with the
stock OpenROAD flow into `build/flow` (for the active current), runs the Tcl
tests (`tests/all.tcl`, which ends with a line `N passed, N failed`), runs
`signoff run` on signoff/isslume.toml and signoff/amplifier.toml, and prints
the open items.

## Views

| View | Where | Made by |
|---|---|---|
| schematics | design/*.sch, design/*.sym | drawn in xschem's format |
| SPICE top level | design/isslume.spice | written by hand |
| netlists | build/design | xschem, `make netlist` |
| amplifier layout and LEF | build/layout | layout/amplifier.tcl in Magic, `make layout` |
| extracted amplifier | build/signoff | signoff, from the layout |
| sequencer RTL | rtl/ | written by hand |
| sequencer netlist | build/synth | Yosys on the kit's standard cells, for the transistor benches |
| routed sequencer | build/flow | the kit's stock OpenROAD flow, flow/ |
| real-number model | model/isslume.sv | written by hand, parameters from the model bench's block runs |
| datasheet | doc/datasheet.rst | written by hand, figures from the runs it names |
| datasheet curves | doc/plots | `make plots`, gnuplot scripts beside the pictures |
| lifetime table | doc/lifetime.rst | `make lifetime` |

## CI time

The `.ci/run` on a clean clone of commit d9364f5 took 47.4 minutes of wall
time and 263 CPU minutes (user and system time of the whole run) on 8 cores,
over the 30 minutes and 200 CPU minutes that CI aims at, which is listed in
signoff/pending. On a machine with 2 cores the same run would take over two
hours. The table gives, for each bench, the wall time of its runs in that
`signoff run`, summed over the runs and taken from the first and last files
of each run folder, and for the benches that print ngspice's own accounting
the elapsed time of every ngspice process, summed. In its first half hour up
to four runs of the skew deck outside CI ran beside it (load average up to
10), so the skew bench's wall times overstate the CPU time of a quiet run.

| Bench | Runs | Wall minutes, all runs | ngspice minutes, every process |
|---|---|---|---|
| skew | 3 corners, ff at 0 C, ss at 85 C and 8 mismatch samples | 228.7 | |
| wake | 3 corners, 3 cases each side by side | 14.8 | 40.0 |
| model | 3 corners, block runs beside the transistor sweep | 11.6 | 9.2 (the transistor sweeps) |
| channel | 3 corners | 10.4 | 10.4 |
| inl | 3 corners | 5.6 | |
| lifetime | 3 corners, block runs side by side | 4.8 | |
| gate_edge | 3 corners | 4.2 | |
| active | typical, with OpenSTA on the routed sequencer | 3.0 | 3.0 |
| flow | one run of the stock OpenROAD flow | 1.1 | |
| offset | 8 mismatch samples | 0.9 | |
| powerdown | fast_hot | 0.9 | |
| stability, noise, startup | 3 corners each | 1.3 | |
| seq, seq_reset | one each | under 0.1 | |

The build before it (netlists, layout, the sequencer's d_cosim images,
synthesis and one run of the flow for the active current), the Tcl tests and
the amplifier's configuration (drc, lvs, pex, lef, its stability row and its
fault, 39 s of checks) took about 2 minutes together, the rows of
signoff/isslume.toml 43.4 minutes and its four planted faults another
2.1 minutes of wall time. The skew bench's runs are long because each gives
its 32 codes the sequencer's conditions (24 ns apart, FINE set 6 ns ahead,
RST low for 12 ns) with a time step of at most 20 ps at reltol 1e-4.
The benches `typ`, `seq_cosim` and `accuracy` are not run by `signoff run`,
because no row uses them.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, and the SPICE top level `isslume.spice` |
| layout/ | the Magic Tcl script that draws the amplifier core, and the KLayout step that adds the resistor's EXTBlock layer |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the channel and its sweep testbench |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer |
| bench/ | ngspice decks, the sequencer include and the logic testbenches |
| scripts/ | Tcl measurement, netlist, synthesis and power scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest suites, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design failure notes, crossings table, layout picture |
