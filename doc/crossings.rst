Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow beyond the three sign-off corners: slow and cold (the corner slow_cold), fast and hot at the low supply, fast and cold at the high supply, slow and hot at the low supply, and each process corner with the passives of the other extreme. The verdicts are those that ``signoff sim`` prints for the specification's rows, on the netlists that sign-off simulates. A gate-edge figure under 200 ps, the time constant of the photodiode's 200 ohm and 1 pF alone, is not the photodiode's recovery and is not given. This file is written by ``make crossings`` (scripts/crossings.tcl) and is not part of CI.

=========  =================================  =================================  =================  ============================  =======================
Bench      Blocks                             Crossing                           Row                Figure                        Verdict
=========  =================================  =================================  =================  ============================  =======================
gate_edge  front_end                          ss, 1.08 V, 0 C                    gate_edge          not given, fit under 200 ps   met on the schematic
gate_edge  front_end                          ff, 1.08 V, 85 C                   gate_edge          290.1 ps (at most 500)        met on the schematic
gate_edge  front_end                          ss, 1.08 V, 0 C, res and cap bcs   gate_edge          not given, fit under 200 ps   met on the schematic
gate_edge  front_end                          ff, 1.32 V, 85 C, res and cap wcs  gate_edge          not given, fit under 200 ps   met on the schematic
gate_edge  front_end                          ff, 1.32 V, 0 C                    gate_edge          260.7 ps (at most 500)        met on the schematic
gate_edge  front_end                          ss, 1.08 V, 85 C                   gate_edge          not given, fit under 200 ps   met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 0 C                    skew_step_min      109.27 ps (at least 65)       met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 0 C                    skew_step_max      116.24 ps (at most 130)       met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 0 C                    skew_range         3500.1 ps (at least 2000)     met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.08 V, 85 C                   skew_step_min      83.39 ps (at least 65)        met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.08 V, 85 C                   skew_step_max      87.97 ps (at most 130)        met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.08 V, 85 C                   skew_range         2620.5 ps (at least 2000)     met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 0 C, res and cap bcs   skew_step_min      109.31 ps (at least 65)       met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 0 C, res and cap bcs   skew_step_max      116.1 ps (at most 130)        met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 0 C, res and cap bcs   skew_range         3470.4 ps (at least 2000)     met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.32 V, 85 C, res and cap wcs  skew_step_min      70.72 ps (at least 65)        met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.32 V, 85 C, res and cap wcs  skew_step_max      72.62 ps (at most 130)        met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.32 V, 85 C, res and cap wcs  skew_range         2212.8 ps (at least 2000)     met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.32 V, 0 C                    skew_step_min      64.24 ps (at least 65)        missed on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.32 V, 0 C                    skew_step_max      66.97 ps (at most 130)        met on the schematic
skew       delay_line, tap_mux, reset_driver  ff, 1.32 V, 0 C                    skew_range         2012.8 ps (at least 2000)     met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 85 C                   skew_step_min      117.46 ps (at least 65)       met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 85 C                   skew_step_max      123.12 ps (at most 130)       met on the schematic
skew       delay_line, tap_mux, reset_driver  ss, 1.08 V, 85 C                   skew_range         3713.3 ps (at least 2000)     met on the schematic
stability  amplifier                          ss, 1.08 V, 0 C                    stability          68.4077 deg (at least 60)     met on the schematic
stability  amplifier                          ff, 1.08 V, 85 C                   stability          71.315 deg (at least 60)      met on the schematic
stability  amplifier                          ss, 1.08 V, 0 C, res and cap bcs   stability          66.0579 deg (at least 60)     met on the schematic
stability  amplifier                          ff, 1.32 V, 85 C, res and cap wcs  stability          73.3091 deg (at least 60)     met on the schematic
stability  amplifier                          ff, 1.32 V, 0 C                    stability          75.1405 deg (at least 60)     met on the schematic
stability  amplifier                          ss, 1.08 V, 85 C                   stability          74.2977 deg (at least 60)     met on the schematic
inl        amplifier                          ss, 1.08 V, 0 C                    inl                0.0650359 % FS (at most 0.2)  met on the schematic
inl        amplifier                          ff, 1.08 V, 85 C                   inl                0.0964512 % FS (at most 0.2)  met on the schematic
inl        amplifier                          ss, 1.08 V, 0 C, res and cap bcs   inl                0.120584 % FS (at most 0.2)   met on the schematic
inl        amplifier                          ff, 1.32 V, 85 C, res and cap wcs  inl                0.0716807 % FS (at most 0.2)  met on the schematic
inl        amplifier                          ff, 1.32 V, 0 C                    inl                0.0569864 % FS (at most 0.2)  met on the schematic
inl        amplifier                          ss, 1.08 V, 85 C                   inl                0.102582 % FS (at most 0.2)   met on the schematic
startup    bias                               ss, 1.08 V, 0 C                    startup            1.09238 us (at most 5)        met on the schematic
startup    bias                               ff, 1.08 V, 85 C                   startup            1.007 us (at most 5)          met on the schematic
startup    bias                               ss, 1.08 V, 0 C, res and cap bcs   startup            1.07261 us (at most 5)        met on the schematic
startup    bias                               ff, 1.32 V, 85 C, res and cap wcs  startup            1.01354 us (at most 5)        met on the schematic
startup    bias                               ff, 1.32 V, 0 C                    startup            1.007 us (at most 5)          met on the schematic
startup    bias                               ss, 1.08 V, 85 C                   startup            1.04011 us (at most 5)        met on the schematic
powerdown  supply_switch                      ss, 1.08 V, 0 C                    powerdown_current  0.000919484 uA (at most 2)    met on the schematic
powerdown  supply_switch                      ff, 1.08 V, 85 C                   powerdown_current  0.399418 uA (at most 2)       met on the schematic
powerdown  supply_switch                      ss, 1.08 V, 0 C, res and cap bcs   powerdown_current  0.00133841 uA (at most 2)     met on the schematic
powerdown  supply_switch                      ff, 1.32 V, 85 C, res and cap wcs  powerdown_current  0.46124 uA (at most 2)        met on the schematic
powerdown  supply_switch                      ff, 1.32 V, 0 C                    powerdown_current  0.0305228 uA (at most 2)      met on the schematic
powerdown  supply_switch                      ss, 1.08 V, 85 C                   powerdown_current  0.0261874 uA (at most 2)      met on the schematic
=========  =================================  =================================  =================  ============================  =======================

Missed in this run: skew_step_min at ff, 1.32 V, 0 C reads 64.24 ps (at least 65).
