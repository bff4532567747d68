sequencer under d_cosim, window timing at COARSE 12

.param seq_coarse=12 seq_fine=5

vsupply vddd 0 {vddd}
vlogic vddl 0 {vddd}
vground vss 0 0
vpark seq_park_n 0 pwl(0 0 100n 0 100.05n {vddd})
vcoarse seq_coarse_code 0 {seq_coarse}
vfine seq_fine_code 0 {seq_fine}

.include $ROOT/bench/sequencer.inc

.control
set num_threads=1
save v(vddd) v(seq_laser_l) v(seq_rst) v(seq_ready_l) v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)
tran 1n 3u
write seq_cosim.raw v(seq_laser_a) v(seq_rst_a) v(seq_az_a) v(seq_gate_a) v(seq_iso_a) v(seq_hold_a) v(seq_ready_a) v(seq_park_n) v(seq_coarse_code)

let supply = v(vddd)[length(v(vddd)) - 1]
let half = supply / 2

* a failed measure keeps its old value, so each starts below zero
foreach name release laser_first laser_second rst_fall ready_rise
  let $name = -1
end
meas tran release when v(seq_park_n)=$&half rise=1
meas tran laser_first when v(seq_laser_l)=$&half rise=1
meas tran laser_second when v(seq_laser_l)=$&half rise=2
meas tran rst_fall when v(seq_rst)=$&half fall=1
meas tran ready_rise when v(seq_ready_l)=$&half rise=1

let failed = 0
foreach name release laser_first laser_second rst_fall ready_rise
  if $name < 0
    echo "error: measure $name failed"
    let failed = 1
  end
end

if failed = 0
  let laser_period_ns = (laser_second - laser_first) * 1e9
  let laser_to_rst_fall_ns = (rst_fall - laser_first) * 1e9
  let ready_rise_ns = ready_rise * 1e9
  let ready_after_release_ns = (ready_rise - release) * 1e9
  let clock_period_ns = laser_period_ns / 500
  echo "clock_period_ns = $&clock_period_ns"
  echo "laser_period_ns = $&laser_period_ns"
  echo "laser_to_rst_fall_ns = $&laser_to_rst_fall_ns"
  echo "ready_rise_ns = $&ready_rise_ns"
  echo "ready_after_release_ns = $&ready_after_release_ns"
end
.endc

.end
