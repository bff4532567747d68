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
```

## Results

RESULTS_TABLE

## Running it

The project needs the tools of an IHP SG13G2 analog flow on the PATH: ngspice
with its XSPICE code models (d_cosim with Icarus), xschem, Icarus Verilog,
Yosys, OpenSTA (`sta`), Tcl 8.6 with tcllib, and `signoff`, the sign-off
command that judges every figure against the specification's limits. The kit
is found through `PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make typ SKEW=12    # whole channel at typical, prints the held output
make check          # the test command: builds, runs the Tcl tests and signoff run
```

`make check` is what CI runs (`.ci/run` installs the distribution packages,
checks for the other tools and calls it). It netlists the xschem cells into
`build/design`, compiles the sequencer for d_cosim, synthesises it onto the
kit's standard cells, runs the Tcl tests (`tests/all.tcl`, which ends with a
line `N passed, N failed`), runs `signoff run signoff/isslume.toml`, and prints
the open items.

## CI time

CI_TABLE

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and symbols, the SPICE top level `isslume.spice` |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice decks, the sequencer include and the logic testbenches |
| scripts/ | Tcl measurement, netlist, synthesis and power scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest suites, with their inputs in tests/cases |
| doc/ | datasheet, design review table, design failure notes |
