* Bench pressure sensor and bench capacitances

* C = Co(T) + (S*P + NL)(T), 0.5 pF + 1.25 pF/bar over 0 to 6 bar with a +2.5% FS bow
.param sensor_base=0.5p sensor_base_tc=-59e-6 sensor_pressure_tc=-222e-6
.func sensor_pressure_part(p) {1.25p*p + 0.025*7.5p*4*(p/6)*(1 - p/6)}
.subckt pressure_sensor exc vg vss pressure=3 stray=10p
cbase exc vg {sensor_base} tc1={sensor_base_tc}
cpressure exc vg {sensor_pressure_part(pressure)} tc1={sensor_pressure_tc}
rleak exc vg 100g
cstray_exc exc vss {stray}
cstray_vg vg vss {stray}
.ends pressure_sensor

* A capacitance of v(units) fine units between a and b, the fine unit read from v(unit_ff) in fF.
* An ideal capacitor sits on a node that a behavioural current into 1 ohm holds at
* a - k*(a - b), so it moves exactly k*cmax*(a - b) onto a, and the current it passes, read as the
* node's offset, is mirrored into b, so both pins see the capacitance. Change units only while
* a - b is steady, because the change itself moves charge.
* A voltage source in place of the 1 ohm adds a branch current to every Newton solve. In quiet
* evaluate at ss_cold that current moved by about 2 pA between iterations against the 1 pA abstol,
* and hundreds of solves ran to 100 iterations and cut the step.
.subckt bench_capacitor a b units unit_ff cmax=10p
bdrive 0 drive i = v(a) - (v(a) - v(b))*v(units)*v(unit_ff)*1e-15/{cmax}
rdrive drive 0 1
cbench a drive {cmax}
bmirror 0 b i = v(drive) - v(a) + (v(a) - v(b))*v(units)*v(unit_ff)*1e-15/{cmax}
.ends bench_capacitor

* A capacitance of v(picofarads) pF from a to ground, built the same way
.subckt bench_stray a picofarads cmax=20p
bdrive 0 drive i = v(a) - v(a)*v(picofarads)*1e-12/{cmax}
rdrive drive 0 1
cbench a drive {cmax}
.ends bench_stray

* Fine unit meter: a probe copy of the fine array whose bottom plates step by 1 V at 1 us into an
* ideal charge amplifier. v(unit_ff) is the switched capacitance over 127, in fF. The copy sits
* apart from the converter, at the run's corner and temperature.
.subckt unit_meter unit_ff
vplates plates 0 pwl(0 0 1u 0 1.1u 1)
xprobe top plates plates plates plates plates plates plates 0 fine_array
emeter count 0 0 top 1e6
cmeter top count 1.27p
rmeter top count 1e13
bunit unit_ff 0 v = -v(count)*1.27e-12/127*1e15
.ends unit_meter
