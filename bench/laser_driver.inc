* laser driver: follows LASER 1 ns later with 100 ps edges, drive 0 to 1
alaser_in [seq_laser] [laser_digital] laser_sense
.model laser_sense adc_bridge in_low=0.4 in_high=0.8 rise_delay=1n fall_delay=1n
alaser_out [laser_digital] [laser_drive] laser_edges
.model laser_edges dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
