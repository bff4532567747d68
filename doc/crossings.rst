Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow beyond the three sign-off corners: slow and cold (the corner slow_cold), fast and hot at the low supply, and each process corner with the passives of the other extreme. The verdicts are those that ``signoff sim`` prints for the specification's rows, on the netlists that sign-off simulates. This file is written by ``make crossings`` (scripts/crossings.tcl) and is not part of CI.

=============  =========  =================================  =================  ============================  ===================================================
Block          Bench      Crossing                           Row                Figure                        Verdict
=============  =========  =================================  =================  ============================  ===================================================
front_end      gate_edge  ss, 1.08 V, 0 C                    gate_edge          161.3 ps (at most 500)        met on the schematic
front_end      gate_edge  ff, 1.08 V, 85 C                   gate_edge          290 ps (at most 500)          met on the schematic
front_end      gate_edge  ss, 1.08 V, 0 C, res and cap bcs   gate_edge          168.5 ps (at most 500)        met on the schematic
front_end      gate_edge  ff, 1.32 V, 85 C, res and cap wcs  gate_edge          196.2 ps (at most 500)        met on the schematic
delay_line     skew       ss, 1.08 V, 0 C                    skew_step_min      116.19 ps (at least 65)       met on the schematic
delay_line     skew       ss, 1.08 V, 0 C                    skew_step_max      136.57 ps (at most 130)       missed on the schematic
delay_line     skew       ss, 1.08 V, 0 C                    skew_range         3940.6 ps (at least 2000)     met on the schematic
delay_line     skew       ff, 1.08 V, 85 C                   none               none                          run failed, see build/crossings/skew.ff_low_hot.log
delay_line     skew       ss, 1.08 V, 0 C, res and cap bcs   skew_step_min      114.51 ps (at least 65)       met on the schematic
delay_line     skew       ss, 1.08 V, 0 C, res and cap bcs   skew_step_max      137.02 ps (at most 130)       missed on the schematic
delay_line     skew       ss, 1.08 V, 0 C, res and cap bcs   skew_range         3936.9 ps (at least 2000)     met on the schematic
delay_line     skew       ff, 1.32 V, 85 C, res and cap wcs  skew_step_min      64.07 ps (at least 65)        missed on the schematic
delay_line     skew       ff, 1.32 V, 85 C, res and cap wcs  skew_step_max      75.5 ps (at most 130)         met on the schematic
delay_line     skew       ff, 1.32 V, 85 C, res and cap wcs  skew_range         2162.4 ps (at least 2000)     met on the schematic
tap_mux        skew       ss, 1.08 V, 0 C                    skew_step_min      116.19 ps (at least 65)       met on the schematic
tap_mux        skew       ss, 1.08 V, 0 C                    skew_step_max      136.57 ps (at most 130)       missed on the schematic
tap_mux        skew       ss, 1.08 V, 0 C                    skew_range         3940.6 ps (at least 2000)     met on the schematic
tap_mux        skew       ff, 1.08 V, 85 C                   none               none                          run failed, see build/crossings/skew.ff_low_hot.log
tap_mux        skew       ss, 1.08 V, 0 C, res and cap bcs   skew_step_min      114.51 ps (at least 65)       met on the schematic
tap_mux        skew       ss, 1.08 V, 0 C, res and cap bcs   skew_step_max      137.02 ps (at most 130)       missed on the schematic
tap_mux        skew       ss, 1.08 V, 0 C, res and cap bcs   skew_range         3936.9 ps (at least 2000)     met on the schematic
tap_mux        skew       ff, 1.32 V, 85 C, res and cap wcs  skew_step_min      64.07 ps (at least 65)        missed on the schematic
tap_mux        skew       ff, 1.32 V, 85 C, res and cap wcs  skew_step_max      75.5 ps (at most 130)         met on the schematic
tap_mux        skew       ff, 1.32 V, 85 C, res and cap wcs  skew_range         2162.4 ps (at least 2000)     met on the schematic
reset_driver   skew       ss, 1.08 V, 0 C                    skew_step_min      116.19 ps (at least 65)       met on the schematic
reset_driver   skew       ss, 1.08 V, 0 C                    skew_step_max      136.57 ps (at most 130)       missed on the schematic
reset_driver   skew       ss, 1.08 V, 0 C                    skew_range         3940.6 ps (at least 2000)     met on the schematic
reset_driver   skew       ff, 1.08 V, 85 C                   none               none                          run failed, see build/crossings/skew.ff_low_hot.log
reset_driver   skew       ss, 1.08 V, 0 C, res and cap bcs   skew_step_min      114.51 ps (at least 65)       met on the schematic
reset_driver   skew       ss, 1.08 V, 0 C, res and cap bcs   skew_step_max      137.02 ps (at most 130)       missed on the schematic
reset_driver   skew       ss, 1.08 V, 0 C, res and cap bcs   skew_range         3936.9 ps (at least 2000)     met on the schematic
reset_driver   skew       ff, 1.32 V, 85 C, res and cap wcs  skew_step_min      64.07 ps (at least 65)        missed on the schematic
reset_driver   skew       ff, 1.32 V, 85 C, res and cap wcs  skew_step_max      75.5 ps (at most 130)         met on the schematic
reset_driver   skew       ff, 1.32 V, 85 C, res and cap wcs  skew_range         2162.4 ps (at least 2000)     met on the schematic
amplifier      stability  ss, 1.08 V, 0 C                    stability          68.4077 deg (at least 60)     met on the schematic
amplifier      stability  ff, 1.08 V, 85 C                   stability          71.315 deg (at least 60)      met on the schematic
amplifier      stability  ss, 1.08 V, 0 C, res and cap bcs   stability          66.0579 deg (at least 60)     met on the schematic
amplifier      stability  ff, 1.32 V, 85 C, res and cap wcs  stability          73.3091 deg (at least 60)     met on the schematic
amplifier      inl        ss, 1.08 V, 0 C                    inl                0.0650177 % FS (at most 0.2)  met on the schematic
amplifier      inl        ff, 1.08 V, 85 C                   inl                0.0964619 % FS (at most 0.2)  met on the schematic
amplifier      inl        ss, 1.08 V, 0 C, res and cap bcs   inl                0.12062 % FS (at most 0.2)    met on the schematic
amplifier      inl        ff, 1.32 V, 85 C, res and cap wcs  inl                0.0716693 % FS (at most 0.2)  met on the schematic
bias           startup    ss, 1.08 V, 0 C                    startup            1.09234 us (at most 5)        met on the schematic
bias           startup    ff, 1.08 V, 85 C                   startup            1.007 us (at most 5)          met on the schematic
bias           startup    ss, 1.08 V, 0 C, res and cap bcs   startup            1.07106 us (at most 5)        met on the schematic
bias           startup    ff, 1.32 V, 85 C, res and cap wcs  startup            1.01342 us (at most 5)        met on the schematic
supply_switch  powerdown  ss, 1.08 V, 0 C                    powerdown_current  0.000912841 uA (at most 2)    met on the schematic
supply_switch  powerdown  ff, 1.08 V, 85 C                   powerdown_current  0.399305 uA (at most 2)       met on the schematic
supply_switch  powerdown  ss, 1.08 V, 0 C, res and cap bcs   powerdown_current  0.000912854 uA (at most 2)    met on the schematic
supply_switch  powerdown  ff, 1.32 V, 85 C, res and cap wcs  powerdown_current  0.461167 uA (at most 2)       met on the schematic
=============  =========  =================================  =================  ============================  ===================================================
