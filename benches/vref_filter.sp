VREF filter hold step and tracking
.include ../build/xschem/vref_filter.spice
.include ../build/xschem/level_shifter.spice

* supplies and the board reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vsrc 0 dc {vref} pwl(0 {vref} 10u {vref} 10.01u {vref + 0.1})
rsrc vsrc vref 100
cboard vref 0 100p

* hold from 1 us to 6 us, switched through the converter's own level shifter
vtrk trk_source 0 dc {dvdd} pwl(0 {dvdd} 1u {dvdd} 1.005u 0 6u 0 6.005u {dvdd})
rtrk trk_source trk 1k
xls dvdd avdd 0 trk trk_h trk_hb level_shifter
xdut vref vreff vrefc trk_h trk_hb 0 0 vref_filter

.control
set num_threads=1
tran 10n 20u

* step on the held node when the hold switch opens, read before the reset switch would open
meas tran vreff_before find v(vreff) at=0.99u
meas tran vreff_after find v(vreff) at=1.2u
meas tran vreff_late find v(vreff) at=5.9u
let hold_step_uv = 1e6*(vreff_after - vreff_before)
let hold_droop_uv = 1e6*(vreff_late - vreff_after)

* tracking time constant for a 100 mV step of VREF
let level_63 = vreff_late + 0.0632
meas tran t63 when v(vreff)=$&level_63 rise=1
let tau_us = (t63 - 10.01u)*1e6
print hold_step_uv hold_droop_uv tau_us
rusage time
.endc
.end
