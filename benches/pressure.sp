Hescap conversion of the bench sensor at one pressure
.include include/converter.sp
xsensor exc vg 0 pressure_sensor pressure={pressure} stray=10p

.param clock_hz=100k clock_delay=0 reset_release=25u start_rise=31u start_fall={31u + 1/clock_hz}
.param vref_scale=1 pressure=3

.control
set num_threads=1
tran 200n 141u
let last = length(time) - 1
let bit = v(dvdd)[last]/2
let coarse = (v(coarse2)[last] gt bit)*4 + (v(coarse1)[last] gt bit)*2 + (v(coarse0)[last] gt bit)
let fine = (v(fine6)[last] gt bit)*64 + (v(fine5)[last] gt bit)*32 + (v(fine4)[last] gt bit)*16 + (v(fine3)[last] gt bit)*8 + (v(fine2)[last] gt bit)*4 + (v(fine1)[last] gt bit)*2 + (v(fine0)[last] gt bit)
let code = coarse*116 + fine
let done = v(done)[last] gt bit
print done coarse fine code
.endc
.end
