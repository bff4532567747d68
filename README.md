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
runs as RTL under d_cosim with its output stages as transistors. The worst
corner is given where the row holds at every corner. Rows that miss are
listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Source | Status |
|---|---|---|---|---|---|
| read noise at INT, 85 C | 90 uV max | 72.3 uV | 74.2 uV (fast_hot) | extracted, .noise estimate | met |
| read noise, stretch | 70 uV max | 72.3 uV | 74.2 uV (fast_hot) | extracted, .noise estimate | stretch, missed |
| INL at the hold instant | 0.2 % FS max | 0.037 % | 0.086 % (fast_hot) | extracted | met |
| gate-edge time constant | 500 ps max | 286 ps | 324 ps (fast_hot) | extracted | met |
| fine skew, smallest step | 65 ps min | 83.5 ps | 65.8 ps (fast_hot) | schematic | met |
| fine skew, largest step | 130 ps max | 97.5 ps | 136.6 ps (slow_cold) | schematic | missed at slow_cold |
| fine skew range | 2000 ps min | 2777 ps | 2167 ps (fast_hot) | schematic | met |
| smallest step, 8 mismatch samples | 65 ps min | 66.9 ps | | schematic | met |
| largest step, 8 mismatch samples | 130 ps max | 111.7 ps | | schematic | met |
| range, 8 mismatch samples | 2000 ps min | 2580 ps | | schematic | met |
| wake-up to a settled first sample, COARSE 127 | 2 us max | 1.717 us | 1.745 us (slow_cold) | extracted | met |
| power-down current, fast_hot, CLK stopped | 2 uA max | | 0.461 uA | extracted, sequencer as standard cells | met |
| active current, typical | 0.7 mA max | 0.486 mA | | extracted, routed sequencer in OpenSTA | met |
| lifetime from the whole channel, typical | 2 % max | 0.191 % | | extracted | met |
| lifetime from the whole channel | 3 % max | 0.191 % | 0.313 % (fast_hot) | extracted | met |
| amplifier phase margin | 60 deg min | 74.6 deg | 68.4 deg (slow_cold) | extracted | met |
| bias start-up | 5 us max | 1.01 us | 1.09 us (slow_cold) | extracted | met |
| offset after auto-zero, sigma | reported | 0.025 mV | | extracted, 8 samples | reported |
| model against transistors | 1 % FS max | 2.27 % | 44.2 % (fast_hot) | model and extracted | missed |
| lifetime from the model, stretch | 5 % max | 0.017 % | 0.169 % (slow_cold) | model | stretch, met |
| sequencer testbench failures | 0 | 0 | | RTL and model in Icarus | met |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| setup slack, slow and fast, 5 % derate | 0 ns min | | 0.483 ns (slow) | routed sequencer | met |
| hold slack, slow and fast, 5 % derate | 0 ns min | | 0.126 ns (fast) | routed sequencer | met |
| routing and antenna violations | 0 | | 0 | routed sequencer | met |

The amplifier's own configuration, `signoff/amplifier.toml`, ends SIGNOFF PASS
in the same run: zero DRC errors, an LVS match, extraction, its LEF, and its
phase margin at every corner. The active current is 265.7 uA of analog blocks
and output stages from a transistor run of two windows and 220.1 uA of
sequencer logic from OpenSTA on the routed netlist with its extracted
parasitics. The model's agreement is given point by point in the datasheet,
the crossings are in doc/crossings.rst, and the long lifetime run on the
model is in doc/lifetime.rst.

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

| Command | What it runs |
|---|---|
| `make typ SKEW=12` | the whole channel at typical, prints the held output (about 5 CPU minutes) |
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

The final `.ci/run` on a clean clone took 30.7 minutes of wall time and 184
CPU minutes on 8 cores. The figures below are the summed wall times of each
bench's runs in that `signoff run`, on a fully loaded machine, taken from the
run folders' first and last files. They overstate the CPU time of a quiet
run, and they understate the model, lifetime and wake benches, which run two
or three ngspice processes side by side.

| Bench | Runs | Minutes, all runs |
|---|---|---|
| skew | 3 corners and 8 mismatch samples | 66.5 |
| wake | 3 corners, 3 cases each side by side | 27.2 |
| channel | 3 corners | 25.0 |
| model | 3 corners, block runs beside the transistor sweep | 17.1 |
| lifetime | 3 corners, block runs side by side | 10.6 |
| inl | 3 corners | 10.0 |
| active | typical, with OpenSTA on the routed sequencer | 9.3 |
| gate_edge | 3 corners | 7.6 |
| powerdown | fast_hot | 3.6 |
| offset | 8 mismatch samples | 2.1 |
| flow | one run of the stock OpenROAD flow | 1.9 |
| stability, noise, startup | 3 corners each | 2.6 |
| seq, seq_reset | one each | under 0.1 |

The build before it (netlists, layout, the sequencer's d_cosim images,
synthesis and one run of the flow for the active current) and the Tcl tests
took 2.4 minutes, and the four planted faults of signoff/isslume.toml another
3.7 minutes of wall time. The amplifier's configuration (drc, lvs, pex, lef,
its stability row and its fault) took under a minute. The benches `typ`,
`seq_cosim` and `accuracy` are not run by `signoff run`, because no row uses
them.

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
