# Active current of the whole macro: the analog blocks and the sequencer's
# output stages from a transistor run of two whole windows, the sequencer's
# logic from OpenSTA on its synthesised netlist.
# Run by signoff as a command bench, from the project's root.

proc fail {message} {
    puts stderr "active: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
foreach path [list $stdcells $spiceinit build/rtl/sequencer_cosim.vvp \
        design/isslume.spice bench/channel_fixture.inc bench/sequencer.inc] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

# sequencer logic
if {[catch {exec make --no-print-directory -s seq-power 2>@1} output]} {
    fail "OpenSTA power run failed\n$output"
}
if {![regexp -line {^seq_current_ua = (\S+)$} $output -> sequencerUa]} {
    fail "no seq_current_ua in the OpenSTA run\n$output"
}

# analog blocks, two whole lit windows after the wake count
proc text {path} {
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}
set deck "isslume active current, two windows\n"
append deck [text $env(SIGNOFF_HEADER)] "\n"
append deck [text $env(SIGNOFF_NETLIST)] "\n"
append deck ".include $stdcells\n"
foreach include {design/isslume.spice bench/channel_fixture.inc bench/sequencer.inc} {
    append deck [string map [list {$ROOT} $root] [text $include]] "\n"
}
append deck {
.param fluor_peak=250u
xdut pd out vrst vref vcm iref pwrdn
+ seq_rst seq_az seq_gate seq_iso seq_fine4 seq_fine3 seq_fine2 seq_fine1 seq_fine0
+ vdda vddd vss isslume
vground vss 0 0
vrst_n seq_rst_n_source 0 pwl(0 0 20n 0 20.1n {vddd})
rrst_n seq_rst_n_source seq_rst_n 100
vpwrdn pwrdn_source 0 0
rpwrdn pwrdn_source pwrdn 100
rpwrdn_logic pwrdn seq_pwrdn 1
vcoarse seq_coarse_code 0 12
vfine seq_fine_code 0 0
vlaser_enable laser_enable 0 1
vfluor_enable fluor_enable 0 1
viref_meter iref_bench iref 0

.control
set num_threads=1
save i(vdda_src) i(vddd_src) i(viref_meter) v(seq_laser)
tran 1n 2.9u
meas tran window_start when v(seq_laser)=0.6 rise=1
meas tran window_end when v(seq_laser)=0.6 rise=3
meas tran idda avg i(vdda_src) from=window_start to=window_end
meas tran iddd avg i(vddd_src) from=window_start to=window_end
meas tran iiref avg i(viref_meter) from=window_start to=window_end
let vdda_ua = -idda * 1e6
let vddd_ua = -iddd * 1e6
let iref_ua = iiref * 1e6
echo "analog_vdda_ua = $&vdda_ua"
echo "analog_vddd_ua = $&vddd_ua"
echo "analog_iref_ua = $&iref_ua"
.endc
.end
}
# the fixture's IREF mirror drives the pin through the meter
set deck [string map {"xiref_out iref iref_gate" "xiref_out iref_bench iref_gate"} $deck]

set deckPath [file join $folder active.sp]
set channel [open $deckPath w]
puts $channel $deck
close $channel
file copy -force $spiceinit [file join $folder .spiceinit]

cd $folder
set env(PDK) ihp-sg13g2
if {[catch {exec ngspice -b active.sp > active.log 2>@1}]} {
    fail "ngspice failed, see [file join $folder active.log]"
}
set log [text active.log]
foreach name {analog_vdda_ua analog_vddd_ua analog_iref_ua} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in [file join $folder active.log]"
    }
    set current($name) $value
}
foreach name {window_start window_end} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log]} {
        fail "measure $name failed, see [file join $folder active.log]"
    }
}

set analogUa [expr {$current(analog_vdda_ua) + $current(analog_vddd_ua) + $current(analog_iref_ua)}]
foreach name [array names current] {
    puts [format "%s = %.2f" $name $current($name)]
}
puts [format "sequencer_ua = %.2f" $sequencerUa]
puts "note: the sequencer's logic is an OpenSTA estimate on the synthesised netlist, without a routed clock tree"
puts [format "idd_ma = %.4f" [expr {($analogUa + $sequencerUa) * 1e-3}]]
