Hescap conversion of the bench sensor at one pressure
.param clock_hz=100k reset_release=2u first_precharge=1u conversions=1 switch_at=99 pressure=3
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10
.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0

* The condition carries the sensor's capacitance at the run's temperature in fine units, the code
* that the conversion must give within 1 LSB. The unit meter reads 0 until 1.1 us, hence the floor.
bcondition condition 0 v = ({sensor_base}*(1 + {sensor_base_tc}*(temper - 27))
+ + {sensor_pressure_part(pressure)}*(1 + {sensor_pressure_tc}*(temper - 27)))*1e15/max(v(unit_ff), 1)

* sensor set by pressure, its strays from the shared bench
xpressure exc vg 0 pressure_sensor pressure={pressure} stray=0

.include include/conversions.sp
.end
