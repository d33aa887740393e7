Hescap power over the first conversion after reset
.param clock_hz=100k reset_release=2u first_precharge=1u conversions=1 switch_at=99
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10
.param p0=463.55 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0
vcondition condition 0 0

.include include/conversions.sp
.csparam t_from={t_first} t_to={t_first + 11*period}

.control
* average over the eleven periods of the conversion, from AVDD, DVDD and the VREF board source,
* whose current is the drop on its 100 ohm
setplot tran1
let p_total = -v(avdd)*i(vavdd) - v(dvdd)*i(vdvdd) + v(vref_board)*(v(vref_board) - v(vref))/100
let p_analog = -v(avdd)*i(vavdd)
meas tran p_avg avg p_total from=$&t_from to=$&t_to
meas tran p_avdd avg p_analog from=$&t_from to=$&t_to
let power_mw = p_avg*1e3
let i_avdd_ua = p_avdd/v(avdd)[length(time)-1]*1e6
print power_mw i_avdd_ua
.endc
.end
