Hescap power over one conversion
.include include/converter.sp
xsensor exc vg 0 bench_sensor cnom={csens} stray={stray}

.param clock_hz=100k clock_delay=0 reset_release=25u start_rise=31u start_fall={31u + 1/clock_hz}
.param vref_scale=1 stray=10p csens=4.64p

.control
set num_threads=1
tran 200n 152u

* average over the eleven periods from the START edge at 40 us
meas tran p_avdd avg par('-v(avdd)*i(vavdd)') from=40u to=150u
meas tran p_dvdd avg par('-v(dvdd)*i(vdvdd)') from=40u to=150u
meas tran p_vref avg par('-v(vref_board)*i(vref_source)') from=40u to=150u
let power_mw = (p_avdd + p_dvdd + p_vref)*1e3
let i_avdd_ua = p_avdd/v(avdd)[length(time)-1]*1e6
print power_mw i_avdd_ua p_dvdd p_vref
.endc
.end
