VREF filter step and hold
.include ../build/xschem/vref_filter.spice

* supplies
vavdd avdd 0 {vdd}
vref vsrc 0 pwl(0 0 1u 0 1.01u {vref})
rsrc vsrc vref 100
cboard vref 0 100p
vtrk trk 0 {vdd}
vtrkb trkb 0 0

xdut vref vreff trk trkb avdd 0 vref_filter

.control
set num_threads=1
tran 10n 40u
meas tran t63 when v(vreff)={0.632*vref} rise=1
let tau_us = (t63 - 1.01u)*1e6
print tau_us
.endc
.end
