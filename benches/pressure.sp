Hescap conversion of the bench sensor at one pressure
.param clock_hz=100k reset_release=2u first_precharge=1u conversions=1 switch_at=99 pressure=3
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10
.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0
vcondition condition 0 0

* sensor set by pressure, its strays from the shared bench
xpressure exc vg 0 pressure_sensor pressure={pressure} stray=0

.include include/conversions.sp
.end
