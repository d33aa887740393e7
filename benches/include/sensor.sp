* Bench pressure sensor

* C = Co(T) + (S*P + NL)(T), split so that a test capacitance keeps the sensor's own mix of the two
* temperature coefficients. cnom is the total at 27 C.
.subckt bench_sensor exc vg vss cnom=1p stray=10p
cbase exc vg {cnom*0.5/8.0} tc1=-59e-6
cpressure exc vg {cnom*7.5/8.0} tc1=-222e-6
rleak exc vg 100g
cstray_exc exc vss {stray}
cstray_vg vg vss {stray}
.ends bench_sensor

* The same sensor set by pressure, 0.5 pF + 1.25 pF/bar over 0 to 6 bar with a +2.5% FS bow
.subckt pressure_sensor exc vg vss pressure=3 stray=10p
cbase exc vg 0.5p tc1=-59e-6
cpressure exc vg {1.25p*pressure + 0.025*7.5p*4*(pressure/6)*(1 - pressure/6)} tc1=-222e-6
rleak exc vg 100g
cstray_exc exc vss {stray}
cstray_vg vg vss {stray}
.ends pressure_sensor
