set period 2.0
create_clock -name clk -period $period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# Inputs come from the chip's own registers on CLK. Every output drives one
# sg13g2_buf_2 of an analog block (2.6 fF) over a short wire.
set data_inputs [get_ports {COARSE[*] FINE_IN[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PARK_N COARSE[*] FINE_IN[*]}]
set_load 0.010 [all_outputs]

# COARSE and FINE_IN are loaded once a window, but they keep ordinary
# single-cycle budgets because the chip may change them at any cycle. The
# analog blocks take the outputs as levels with no clock of their own, so an
# output only has to settle within its cycle.
set_input_delay -max [expr {0.25 * $period}] -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
set_output_delay -max 0.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# PARK_N is released with no relation to CLK and passes a two-stage
# synchroniser, so its recovery check is replaced by a bound of one period.
set_max_delay $period -ignore_clock_latency -from [get_ports PARK_N]
set_false_path -hold -from [get_ports PARK_N]

# registers and clock gates below a clock pin, through buffers and gates
proc clock_sinks {pin} {
    set registers {}
    set gates {}
    set pending [list $pin]
    while {[llength $pending] > 0} {
        set pending [lassign $pending driver]
        set net [get_nets -of_objects $driver]
        foreach load [get_pins -of_objects $net -filter "direction==input"] {
            set cell [get_cells -of_objects $load]
            set outputs [get_pins -of_objects $cell -filter "direction==output"]
            if {[get_property $load lib_pin_name] ne "CLK"} {
                lappend pending {*}$outputs
            } elseif {[string match sg13g2_lgcp_* [get_property $cell ref_name]]} {
                lappend gates $cell
                lappend pending {*}$outputs
            } else {
                lappend registers $cell
            }
        }
    }
    return [list $registers $gates]
}

# prescaled clock
# Registers and clock gates under gate_slow see one rising edge in four
# periods of CLK, and none before the prescaler has run three cycles after
# reset, so data from one of them to another has four periods.
lassign [clock_sinks [get_pins gate_slow.icg/GCLK]] slow_registers slow_gates
set slow_enables [get_pins -of_objects $slow_gates -filter "lib_pin_name==GATE"]
set_multicycle_path -setup 4 -from $slow_registers -to [concat $slow_registers $slow_enables]
set_multicycle_path -hold 3 -from $slow_registers -to [concat $slow_registers $slow_enables]

# window loads
# COARSE and READY change only at window cycle 0. No output has an edge that
# depends on them within ten cycles of it (ISO falls at wake count 390 and
# every edge that follows COARSE comes at cycle 147 or later), so their
# paths into the output registers have four periods.
lassign [clock_sinks [get_pins gate_load.icg/GCLK]] load_registers
lassign [clock_sinks [get_pins gate_edges.icg/GCLK]] edge_registers
set_multicycle_path -setup 4 -from $load_registers -to $edge_registers
set_multicycle_path -hold 3 -from $load_registers -to $edge_registers
