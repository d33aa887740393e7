Hescap conversion with a 200 kHz clock at the coarse boundary from code 6 to 7
.param clock_hz=200k reset_release=2u first_precharge=1u conversions=1 switch_at=99
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10

* n - 0.05 units, where a threshold that moves down by more than 0.55 LSB gives an error above 1 LSB
.param p0=811.95 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0
vcondition condition 0 0

.include include/conversions.sp
.end
