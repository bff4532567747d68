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

Every figure below comes from one `signoff run signoff/isslume.toml` on the
schematics (no block is drawn yet), with the sequencer as RTL under d_cosim
and its output stages as transistors. The worst corner is given where the row
holds at every corner. Gate-edge values were recomputed by the current
gate-edge post script from that run's records, after its first version could
not fit the slow_cold tail. Rows that miss are listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Source | Status |
|---|---|---|---|---|---|
| read noise at INT, 85 C | 90 uV max | 82.5 uV | 90.7 uV (fast_hot) | schematic, .noise estimate | missed at fast_hot |
| read noise, stretch | 70 uV max | 82.5 uV | 90.7 uV | schematic, .noise estimate | stretch, missed |
| INL at the hold instant | 0.2 % FS max | 0.007 % | 0.100 % (slow_cold) | schematic | met |
| gate-edge time constant | 500 ps max | 293 ps | 293 ps (typical) | schematic | met |
| fine skew, smallest step | 65 ps min | 98.6 ps | 82.4 ps (fast_hot) | schematic | met |
| fine skew, largest step | 130 ps max | 101.0 ps | 143.0 ps (slow_cold) | schematic | missed at slow_cold |
| fine skew range | 2000 ps min | 3091 ps | 2582 ps (fast_hot) | schematic | met |
| smallest step, 8 mismatch samples | 65 ps min | 75.3 ps | | schematic | met |
| largest step, 8 mismatch samples | 130 ps max | 117.5 ps | | schematic | met |
| range, 8 mismatch samples | 2000 ps min | 3011 ps | | schematic | met |
| wake-up to a settled first sample | 2 us max | 1.419 us | 2.419 us (slow_cold, fast_hot) | schematic | missed at two corners |
| power-down current, fast_hot | 2 uA max | | 5.54 uA | schematic, sequencer as standard cells | missed |
| active current, typical | 0.7 mA max | 0.472 mA | | schematic and OpenSTA | met |
| lifetime from the whole channel, typical | 2 % max | 0.58 % | | schematic | met |
| lifetime from the whole channel | 3 % max | 0.58 % | 0.77 % (fast_hot) | schematic | met |
| amplifier phase margin | 60 deg min | 68.4 deg | 57.9 deg (slow_cold) | schematic | missed at slow_cold |
| bias start-up | 5 us max | 1.01 us | 1.20 us (slow_cold) | schematic | met |
| offset after auto-zero, sigma | reported | 0.015 mV | | schematic, 8 samples | reported |
| model against transistors | 1 % FS max | | | | model not built |
| lifetime from the model, stretch | 5 % max | | | | model not built |
| sequencer testbench failures | 0 | 0 | | RTL in Icarus | met |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| flow setup and hold slack, violations | 0 ns min, 0 | | | | flow not built |

The active current is 235 uA of analog blocks and output stages from a
transistor run of two windows and 237 uA of sequencer logic from OpenSTA on
the synthesised netlist, with an estimated clock net and no clock tree.

## Running it

The project needs the tools of an IHP SG13G2 analog flow on the PATH: ngspice
with its XSPICE code models (d_cosim), Verilator (the whole-channel decks load
a Verilator build of the sequencer through ngspice's vlnggen), Icarus Verilog
for the logic testbenches, xschem, Magic, Netgen, KLayout with its Python
module (`PYTHON_EXE`), Yosys, OpenSTA (`sta`), a C++ compiler, Tcl 8.6 with
tcllib, and `signoff`, the sign-off command that judges every figure against
the specification's limits. The kit is found through `PDK_ROOT`. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make typ SKEW=12` | the whole channel at typical, prints the held output |
| `make check` | the test command: builds everything, runs the Tcl tests and `signoff run` on every configuration in signoff/ |
| `make corners` | `signoff run signoff/isslume.toml`: the three corners and the fixed-seed mismatch rows |
| `make layout` | draws the amplifier core with Magic into build/layout and writes its LEF |
| `make drc`, `make lvs`, `make pex` | signoff's checks of the drawn amplifier (signoff/amplifier.toml) |
| `make layout-png` | renders doc/amplifier_layout.png from the GDS with KLayout |
| `make seq` | the sequencer testbench and the Icarus reset test, on the RTL and the netlist |
| `make crossings` | each block's shortest bench at the crossings, written to doc/crossings.rst (not in CI) |
| `make accuracy` | the channel deck's first two windows at reltol 1e-3 and 1e-4 (not in CI) |

`make check` is what CI runs (`.ci/run` installs the distribution packages,
checks for the other tools and calls it). It netlists the xschem cells into
`build/design`, draws the amplifier's GDS and LEF, compiles the sequencer for
d_cosim, synthesises it onto the kit's standard cells, runs the Tcl tests (`tests/all.tcl`, which ends with a
line `N passed, N failed`), runs `signoff run` on signoff/isslume.toml and
signoff/amplifier.toml, and prints the open items.

## Views

| View | Where | Made by |
|---|---|---|
| schematics | design/*.sch, design/*.sym | drawn in xschem's format |
| SPICE top level | design/isslume.spice | written by hand |
| netlists | build/design | xschem, `make netlist` |
| amplifier layout and LEF | build/layout | layout/amplifier.tcl in Magic, `make layout` |
| extracted amplifier | build/signoff | signoff, from the layout |
| sequencer RTL | rtl/ | written by hand |
| sequencer netlist | build/synth | Yosys on the kit's standard cells |
| datasheet | doc/datasheet.rst | written by hand, figures from the runs it names |
| real-number model | not built yet | |

## CI time

One `signoff run` took 26.5 minutes of wall time and 188 CPU minutes on 8
cores. The figures below are the summed run times of each bench's ngspice
processes in that run, while the machine was fully loaded, so they overstate
the CPU time of a quiet run.

| Bench | Runs | Minutes, all runs |
|---|---|---|
| skew | 3 corners and 8 mismatch samples | 136 |
| wake | 3 corners, 3 cases each | 22 (wall, cases side by side) |
| channel | 3 corners | 16 |
| powerdown | fast_hot | 10 (before the transient was halved) |
| active | typical | 6.5 |
| gate_edge | 3 corners | 3.7 |
| inl | 3 corners | 3.0 |
| noise, stability, startup | 3 corners each | 1.4 |
| offset | 8 mismatch samples | 0.7 |
| seq, seq_reset | one each | under 0.1 |

The skew bench is over its 4-minute share per run, which is on the pending
list. The benches `typ` (for `make typ`) and `seq_cosim` (a short check of the
co-simulated sequencer) are not run by `signoff run`, because no row uses
them.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, and the SPICE top level `isslume.spice` |
| layout/ | the Magic Tcl script that draws the amplifier core, and the KLayout step that adds the resistor's EXTBlock layer |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice decks, the sequencer include and the logic testbenches |
| scripts/ | Tcl measurement, netlist, synthesis and power scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest suites, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design failure notes, crossings table, layout picture |
