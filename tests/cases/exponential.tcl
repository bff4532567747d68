# 1.2 ns decay sampled every 50 ps from 0 to 8 ns, amplitude 0.2 V
set case(exp_tau) 1.2e-9
set case(exp_times) {}
set case(exp_values) {}
for {set i 0} {$i <= 160} {incr i} {
    set t [expr {$i * 50e-12}]
    lappend case(exp_times) $t
    lappend case(exp_values) [expr {0.2 * exp(-$t / 1.2e-9)}]
}
