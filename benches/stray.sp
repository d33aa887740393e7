Hescap decision thresholds with no stray and with 20 pF on each sensor terminal
.param clock_hz=100k reset_release=2u first_precharge=1u
.param vref_first=1 vref_second=1 stray_first=0 stray_second=20
econdition condition 0 stray_pf 0 1

* The strays ramp in over 2 us of a reset, and the pairs under 20 pF start in the next period
.param fine_low=938 coarse_low=811

.include include/thresholds.sp
.end
