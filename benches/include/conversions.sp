* Hescap back-to-back conversions in one transient

.include converter.sp

* Test points in fine units, one a conversion. Each point takes over 0.2 period after the last
* strobe of the conversion before, with EXC at VSS, and the condition switches in the same way
* before conversion switch_at, counted from 0.
.param period={1/clock_hz}
.param t0={t_first + 9.7*period} t1={t0 + 11*period} t2={t1 + 11*period} t3={t2 + 11*period}
+ t4={t3 + 11*period} t5={t4 + 11*period} t_switch={t0 + 11*period*(switch_at - 1)}
.csparam t_end={t_first + (11*(conversions - 1) + 10.6)*period}
vunits units 0 pwl(0 {p0} {t0} {p0} {t0 + 0.2u} {p1} {t1} {p1} {t1 + 0.2u} {p2} {t2} {p2} {t2 + 0.2u} {p3}
+ {t3} {p3} {t3 + 0.2u} {p4} {t4} {p4} {t4 + 0.2u} {p5} {t5} {p5} {t5 + 0.2u} {p6})

* sensor and the strays on each terminal
xsensor vg exc units unit_ff bench_capacitor
vstray stray_pf 0 pwl(0 {stray_first} {t_switch} {stray_first} {t_switch + 0.2u} {stray_second})
xstray_exc exc stray_pf bench_stray
xstray_vg vg stray_pf bench_stray

.control
set num_threads=1

save clk dvdd done coarse2 coarse1 coarse0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 units unit_ff condition
save avdd vref_board vref vavdd#branch vdvdd#branch
tran 200n $&t_end
rusage time
linearize
wrdata conversions.txt v(clk) v(dvdd) v(done) v(coarse2) v(coarse1) v(coarse0) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(units) v(unit_ff) v(condition)
.endc
