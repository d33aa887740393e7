Hescap conversion at the coarse boundary from code 6 to 7
.param clock_hz=100k reset_release=2u first_precharge=1u conversions=1 switch_at=99
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10

* n + 0.05 units, the first conversion after RST_N, where a threshold that moves up by more than
* 0.55 LSB gives an error above 1 LSB. convert_200k takes n - 0.05. The point n - 0.05 at 100 kHz,
* the second coarse boundary, both ends of the span and a point past it are left out to keep CI's
* CPU time down.
.param p0=812.05 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0
vcondition condition 0 0

.include include/conversions.sp
.end
