Comparator trip points at the common modes of the margin strobes
.include ../build/xschem/comparator.spice

* supplies and the bias sink
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref iref 0 5u

* one settling strobe, then two searches of ten strobes
* The margin command sets cm_keep and cm_reject, the common modes of OUTP and OUTN at its strobes.
.param search_start=3u strobe_period=2u
vstb stb_src 0 pulse(0 {dvdd} {search_start - strobe_period} 0.5n 0.5n {0.5*strobe_period} {strobe_period})
rstb stb_src stb 2k
vcm cm 0 pwl(0 {cm_keep} {search_start + 9.6*strobe_period} {cm_keep}
+ {search_start + 9.6*strobe_period + 20n} {cm_reject})
.include include/trip_search.sp

* drive the inputs through the OTA output impedance, INP from OUTN and INN from OUTP
bp inp_src 0 v = v(cm) + v(vs)/2
bn inn_src 0 v = v(cm) - v(vs)/2
rinp inp_src inp 100k
rinn inn_src inn 100k
cinp inp 0 1p
cinn inn 0 1p
xdut avdd dvdd 0 inp inn stb out rdy iref comparator
cout out 0 5f
crdy rdy 0 2f

* read each search where it ends
.csparam t_keep_end={search_start + 9.5*strobe_period} t_reject_end={search_start + 19.5*strobe_period}
.csparam t_end={search_start + 20*strobe_period}

.control
set num_threads=1
* A 5 ns step keeps the strobe edges converging, where longer steps stopped some searches
tran 5n $&t_end
meas tran trip_keep find v(vs) at=$&t_keep_end
meas tran trip_reject find v(vs) at=$&t_reject_end
let trip_keep_mv = trip_keep*1e3
let trip_reject_mv = trip_reject*1e3
print trip_keep_mv trip_reject_mv
.endc
.end
