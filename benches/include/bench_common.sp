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

* supplies, ramped from 0 V in 200 ns with RST_N low
* Over a 10 us ramp the step grew to tens of ns, the Newton iterates of the high-impedance bias
* nodes ran hundreds of volts off, the MOS model returned NaN and the run stopped. An operating
* point at full supply does not converge at tt. Start-up over a slow ramp is the startup bench's.
vavdd avdd 0 pwl(0 0 200n {vdd})
vdvdd dvdd 0 pwl(0 0 200n {dvdd})

* reference from 100 ohm with the board's 100 pF, stepped from vref_first to vref_second at t_switch
* The source is in its Norton form, a current of v(vref_board)/100 ohm into 100 ohm, so that no
* branch current enters the Newton solves (see bench_capacitor).
vref_source vref_board 0 pwl(0 0 200n {vref*vref_first} {t_switch} {vref*vref_first} {t_switch + 1u} {vref*vref_second})
gref 0 vref vref_board 0 0.01
rref vref 0 100
cref vref 0 100p

* clock, start and reset from DVDD-level sources behind 1 kohm, START held high
* Clock and reset edges take 100 ps, as from a standard-cell buffer. A slow edge lets the step
* grow before the phase generator switches, and the Newton iterate over the whole cascade then
* leaves the range where the MOS model is defined (it returns NaN and the run stops).
* CLK stays low through the reset and first rises at t_first, one precharge after the release.
.param t_first={reset_release + first_precharge}
vclk clk_source 0 pulse(0 {dvdd} {t_first} 100p 100p {0.5/clock_hz - 100p} {1/clock_hz})
rclk clk_source clk 1k
* A bench that changes its condition in a reset sets reset_again and reset_again_for after this file.
.param reset_again=1 reset_again_for=1u
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {dvdd} {reset_again} {dvdd}
+ {reset_again + 100p} 0 {reset_again + reset_again_for} 0 {reset_again + reset_again_for + 100p} {dvdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 200n {dvdd})
rstart start_source start 1k

* fine unit of this corner, in fF
xmeter unit_ff unit_meter
