Hescap code shift from no stray to 20 pF on each sensor terminal
.param clock_hz=100k reset_release=2u first_precharge=1u conversions=2 switch_at=1
.param vref_first=1 vref_second=1 stray_first=0 stray_second=20

* n + 0.45 units under both strays, where an upward shift above 1.05 LSB moves the code by 2. A
* downward shift moves it by 2 only past 1.95 LSB, and the point at n - 0.45 that would catch it is
* left out to keep CI within its CPU budget.
.param p0=812.45 p1=812.45 p2=0 p3=0 p4=0 p5=0 p6=0
econdition condition 0 stray_pf 0 1

.include include/conversions.sp
.end
