* Hescap bench supplies, sources and probe copies

.include ../../spice/hescap_analog.sp
.include ../../spice/charge_amp.sp
.include ../../spice/pca.sp
.include sensor.sp
.include ../../build/xschem/ota_fc.spice
.include ../../build/xschem/bias_cgm.spice
.include ../../build/xschem/vref_filter.spice
.include ../../build/xschem/comparator.spice
.include ../../build/xschem/level_shifter.spice
.include ../../build/xschem/phase_gen.spice
.include ../../build/xschem/reset_switch.spice
.include ../../build/xschem/exc_driver.spice
.include ../../build/xschem/bit_driver.spice
.include ../../build/xschem/fine_array.spice
.include ../../build/xschem/coarse_array.spice

* supplies, ramped from 0 V over 10 us
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})

* reference from 100 ohm with the board's 100 pF
vref_source vref_board 0 pwl(0 0 10u {vref*vref_scale})
rref vref_board vref 100
cref vref 0 100p

* clock, start and reset from DVDD-level sources behind 1 kohm with 5 ns edges
vclk clk_source 0 pulse(0 {dvdd} {clock_delay} 5n 5n {0.5/clock_hz - 5n} {1/clock_hz})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 5n} {dvdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {start_rise} 0 {start_rise + 5n} {dvdd} {start_fall} {dvdd} {start_fall + 5n} 0)
rstart start_source start 1k

* Measure the fine unit and the sensor's temperature factor on copies, at the run's corner and temperature.
* The copies sit apart from the converter, so they load nothing in it.
vprobe_vg probe_vg 0 dc 0
xprobe_fine probe_vg probe_b0 probe_b1 probe_b2 probe_b3 probe_b4 probe_b5 probe_b6 0 fine_array
vprobe_b0 probe_b0 0 dc 0 ac 1
vprobe_b1 probe_b1 0 dc 0 ac 1
vprobe_b2 probe_b2 0 dc 0 ac 1
vprobe_b3 probe_b3 0 dc 0 ac 1
vprobe_b4 probe_b4 0 dc 0 ac 1
vprobe_b5 probe_b5 0 dc 0 ac 1
vprobe_b6 probe_b6 0 dc 0 ac 1
vprobe_sensor probe_exc 0 dc 0 ac 1
vprobe_sensor_vg probe_sensor_vg 0 dc 0
xprobe_sensor probe_exc probe_sensor_vg 0 bench_sensor cnom=1p stray=0
