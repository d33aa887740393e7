EXC and plate drivers, reset switch injection
.include ../build/xschem/reset_switch.spice
.include ../build/xschem/exc_driver.spice
.include ../build/xschem/bit_driver.spice
.include ../build/xschem/fine_array.spice
.include ../build/xschem/coarse_array.spice

* supplies and board reference
vavdd avdd 0 {vdd}
vsrc vsrc 0 {vref}
rsrc vsrc vref 100
cboard vref 0 100p

* virtual ground held by the bench in place of the OTA
vvg vg 0 {vref}

* evaluate phase and trial bits, level-shifter edges through 1 kOhm
vev evsrc 0 pwl(0 0 1u 0 1.005u {vdd} 6u {vdd} 6.005u 0 11u 0 11.005u {vdd} 16u {vdd} 16.005u 0)
rev evsrc ev 1k
vbit bitsrc 0 {vdd}
rbit bitsrc bit 1k

* excitation with the largest sensor, stray and rounding capacitor
xexc avdd 0 vref ev exc exc_driver
csens exc vg 8.4p
cstray exc 0 20p
cround exc vg 5f

* every trial bit on, so that both arrays switch
xs0 avdd 0 vref bit ev s0 bit_driver
xs1 avdd 0 vref bit ev s1 bit_driver
xs2 avdd 0 vref bit ev s2 bit_driver
xs3 avdd 0 vref bit ev s3 bit_driver
xs4 avdd 0 vref bit ev s4 bit_driver
xs5 avdd 0 vref bit ev s5 bit_driver
xs6 avdd 0 vref bit ev s6 bit_driver
xb0 avdd 0 vref bit ev b0 bit_driver
xb1 avdd 0 vref bit ev b1 bit_driver
xb2 avdd 0 vref bit ev b2 bit_driver
xb3 avdd 0 vref bit ev b3 bit_driver
xb4 avdd 0 vref bit ev b4 bit_driver
xb5 avdd 0 vref bit ev b5 bit_driver
xb6 avdd 0 vref bit ev b6 bit_driver
xcoarse vg s0 s1 s2 s3 s4 s5 s6 0 coarse_array
xfine vg b0 b1 b2 b3 b4 b5 b6 0 fine_array

* reset switch from a 1 pF output node to a 30 pF virtual ground, opened at 2 us
vrs rssrc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vrsb rsbsrc 0 pwl(0 0 2u 0 2.005u {vdd})
rrs rssrc rs 1k
rrsb rsbsrc rsb 1k
vcm cm 0 {vref}
rout cm outp 1meg
cout outp 0 1p
cvg vgtest 0 30p
xrs avdd 0 outp vgtest rs rsb reset_switch
.ic v(outp)={vref} v(vgtest)={vref}

.control
set num_threads=1
save v(avdd) v(vsrc) v(vref) v(ev) v(exc) v(s0) v(b0) v(vgtest) i(vavdd) v(xexc.gate_up) v(xexc.gate_down)
tran 0.2n 21u 0 2n

* edges of the second evaluate phase
let half = v(vsrc)[0]/2
meas tran exc_rise when v(exc)=half rise=2
meas tran exc_fall when v(exc)=half fall=2
meas tran segment_fall when v(s0)=half fall=2
meas tran segment_rise when v(s0)=half rise=2
meas tran unit_fall when v(b0)=half fall=2
meas tran unit_rise when v(b0)=half rise=2
let skew = vector(4)
let skew[0] = abs(segment_fall - exc_rise)
let skew[1] = abs(unit_fall - exc_rise)
let skew[2] = abs(segment_rise - exc_fall)
let skew[3] = abs(unit_rise - exc_fall)
let skew_ns = vecmax(skew)*1e9
print skew_ns

* latency from EV at half AVDD to EXC
let ev_half = v(avdd)[0]/2
meas tran ev_rise when v(ev)=ev_half rise=2
let latency_ns = (exc_rise - ev_rise)*1e9
print latency_ns

* settling at the strobe, 4.5 us after the edge
let settle_time = exc_rise + 4.5u
let exc_error = (v(exc) - v(vsrc))*1e6
let vref_error = (v(vref) - v(vsrc))*1e6
meas tran exc_settle_uv find exc_error at=$&settle_time
meas tran vref_settle_uv find vref_error at=$&settle_time

* reference dip on either edge
meas tran vref_low_rise min v(vref) from=11u to=12u
meas tran vref_low_fall min v(vref) from=16u to=17u
let vref_dip_mv = (v(vsrc)[0] - min(vref_low_rise, vref_low_fall))*1e3
print vref_dip_mv

* break-before-make, peak of the lower of the two gates
let gate_low = (v(xexc.gate_up) + v(xexc.gate_down) - abs(v(xexc.gate_up) - v(xexc.gate_down)))/2
meas tran gate_overlap_v max gate_low from=10.5u to=20.5u

* AVDD current over one 10 us period
meas tran avdd_mean avg i(vavdd) from=10.5u to=20.5u
let i_avdd_ua = -avdd_mean*1e6
print i_avdd_ua

* injected charge on the 30 pF node
let vg_step_uv = (v(vgtest) - v(vsrc))*1e6
meas tran vg_before find vg_step_uv at=1.9u
meas tran vg_after find vg_step_uv at=2.4u
let inj_fc = (vg_after - vg_before)*30e-12*1e9
print inj_fc

rusage time
.endc
.end
