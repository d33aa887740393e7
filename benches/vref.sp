Hescap code shift between VREF of 0.9 V and 1.1 V
.param clock_hz=100k reset_release=23u conversions=4 switch_at=2
.param vref_first=0.9 vref_second=1.1 stray_first=10 stray_second=10

* n +- 0.45 units, where a shift above 1.05 LSB between the references moves a code by 2
.param p0=463.55 p1=812.45 p2=463.55 p3=812.45 p4=0 p5=0 p6=0
econdition condition 0 vref_board 0 1

.include include/conversions.sp
.end
