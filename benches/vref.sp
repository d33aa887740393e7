Hescap decision thresholds at VREF of 0.9 V and 1.1 V
.param clock_hz=100k reset_release=2u first_precharge=1u
.param vref_first=0.9 vref_second=1.1 stray_first=10 stray_second=10
econdition condition 0 vref_board 0 1

* VREF steps in 1 us of a reset, which bypasses the filter, and the pairs at 1.1 V start in the
* next period
.param fine_low=938 coarse_low=811

.include include/thresholds.sp
.end
