* Hescap bench supplies, sources and fine unit meter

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

* reference from 100 ohm with the board's 100 pF, stepped from vref_first to vref_second at t_switch
vref_source vref_board 0 pwl(0 0 10u {vref*vref_first} {t_switch} {vref*vref_first} {t_switch + 1u} {vref*vref_second})
rref vref_board vref 100
cref vref 0 100p

* clock, start and reset from DVDD-level sources behind 1 kohm with 5 ns edges, START held high
vclk clk_source 0 pulse(0 {dvdd} 0 5n 5n {0.5/clock_hz - 5n} {1/clock_hz})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 5n} {dvdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 10u {dvdd})
rstart start_source start 1k

* fine unit of this corner, in fF
xmeter unit_ff unit_meter
