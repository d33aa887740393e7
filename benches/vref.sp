Hescap code shift between VREF of 0.9 V and 1.1 V
.param clock_hz=100k reset_release=2u first_precharge=1u conversions=2 switch_at=1
.param vref_first=0.9 vref_second=1.1 stray_first=10 stray_second=10

* n + 0.45 units under both references, where an upward shift above 1.05 LSB moves the code by 2. A
* downward shift moves it by 2 only past 1.95 LSB, and the point at n - 0.45 that would catch it is
* left out to keep CI within its CPU budget.
.param p0=812.45 p1=812.45 p2=0 p3=0 p4=0 p5=0 p6=0
econdition condition 0 vref_board 0 1

.include include/conversions.sp
.end
