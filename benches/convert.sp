Hescap conversion at two coarse boundaries, both ends of the span and past it
.param clock_hz=100k reset_release=23u conversions=7 switch_at=99
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10

* n +- 0.05 units, where a threshold shift above 0.55 LSB gives an error above 1 LSB
.param p0=463.95 p1=464.05 p2=811.95 p3=812.05 p4=0.95 p5=937.95 p6=950
vcondition condition 0 0

.include include/conversions.sp
.end
