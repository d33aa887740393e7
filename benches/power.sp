Hescap power over the first conversion after reset
.param clock_hz=100k reset_release=23u conversions=1 switch_at=99
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10
.param p0=463.55 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0
vcondition condition 0 0
.save avdd dvdd vref_board i(vavdd) i(vdvdd) i(vref_source)

.include include/conversions.sp
.csparam t_from={t_first} t_to={t_first + 11*period}

.control
* average over the eleven periods of the conversion, from AVDD, DVDD and the VREF board source
setplot tran1
meas tran p_avdd avg par('-v(avdd)*i(vavdd)') from=$&t_from to=$&t_to
meas tran p_dvdd avg par('-v(dvdd)*i(vdvdd)') from=$&t_from to=$&t_to
meas tran p_vref avg par('-v(vref_board)*i(vref_source)') from=$&t_from to=$&t_to
let power_mw = (p_avdd + p_dvdd + p_vref)*1e3
let i_avdd_ua = p_avdd/v(avdd)[length(time)-1]*1e6
print power_mw i_avdd_ua p_dvdd p_vref
.endc
.end
