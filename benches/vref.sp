Hescap decision thresholds at VREF of 0.9 V and 1.1 V
.param clock_hz=100k reset_release=2u first_precharge=1u
.param vref_first=0.9 vref_second=1.1 stray_first=10 stray_second=10
econdition condition 0 vref_board 0 1

* VREF steps in 1 us of precharge. VREFF follows it only while the hold switch is closed, and the
* threshold moves until VREFF is within about 1 mV of its final level, so the pairs at 1.1 V start
* five periods after the step.
.param fine_low=938 coarse_low=811 sensor_settle=0 condition_settle=5

.include include/thresholds.sp
.end
