EXC and plate drivers, reset switch injection
.include ../build/xschem/reset_switch.spice
.include ../build/xschem/exc_driver.spice
.include ../build/xschem/bit_driver.spice
.include ../build/xschem/fine_array.spice
.include ../build/xschem/coarse_array.spice

* supplies and board reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vsrc vsrc 0 {vref}
rsrc vsrc vref 100
cboard vref 0 100p

* virtual ground held by the bench in place of the OTA
vvg vg 0 {vref}

* evaluate phase and trial bits at DVDD, 5 ns edges through 1 kOhm
vev evsrc 0 pwl(0 0 1u 0 1.005u {dvdd} 6u {dvdd} 6.005u 0 11u 0 11.005u {dvdd} 16u {dvdd} 16.005u 0)
rev evsrc ev 1k
vbit bitsrc 0 {dvdd}
rbit bitsrc bit 1k
vidle idlesrc 0 0
ridle idlesrc idle 1k

* The late bit is set in the precharge before the second evaluate, 40 ns ahead of EV.
vlate latesrc 0 pwl(0 0 10.96u 0 10.965u {dvdd})
rlate latesrc late 1k

* excitation with the largest sensor, stray and rounding capacitor
xexc avdd dvdd 0 vref ev exc release sink_n exc_driver
csens exc vg 8.4p
cstray exc 0 20p
cround exc vg 5f

* every segment on, fine bit 6 idle and fine bit 5 set late
xs0 avdd 0 vref bit release sink_n s0 bit_driver
xs1 avdd 0 vref bit release sink_n s1 bit_driver
xs2 avdd 0 vref bit release sink_n s2 bit_driver
xs3 avdd 0 vref bit release sink_n s3 bit_driver
xs4 avdd 0 vref bit release sink_n s4 bit_driver
xs5 avdd 0 vref bit release sink_n s5 bit_driver
xs6 avdd 0 vref bit release sink_n s6 bit_driver
xb0 avdd 0 vref bit release sink_n b0 bit_driver
xb1 avdd 0 vref bit release sink_n b1 bit_driver
xb2 avdd 0 vref bit release sink_n b2 bit_driver
xb3 avdd 0 vref bit release sink_n b3 bit_driver
xb4 avdd 0 vref bit release sink_n b4 bit_driver
xb5 avdd 0 vref late release sink_n b5 bit_driver
xb6 avdd 0 vref idle release sink_n b6 bit_driver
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
save v(avdd) v(dvdd) v(vsrc) v(vref) v(ev) v(exc) v(s0) v(b0) v(b5) v(b6) v(vgtest) i(vavdd) i(vsrc)
+ v(xexc.gate_up) v(xexc.gate_down) v(xs0.gate_up) v(xs0.gate_down) v(xb6.gate_up) v(release) v(sink_n)
echo "drivers: two evaluate phases, every segment on"
tran 0.2n 21u 0 2n

* edges of the second evaluate phase
let half = v(vsrc)[0]/2
meas tran exc_rise when v(exc)=half rise=2
meas tran exc_fall when v(exc)=half fall=2
meas tran segment_fall when v(s0)=half fall=2
meas tran segment_rise when v(s0)=half rise=2
meas tran unit_fall when v(b0)=half fall=2
meas tran unit_rise when v(b0)=half rise=2
meas tran late_fall when v(b5)=half fall=1
let skew = vector(5)
let skew[0] = abs(segment_fall - exc_rise)
let skew[1] = abs(unit_fall - exc_rise)
let skew[2] = abs(segment_rise - exc_fall)
let skew[3] = abs(unit_rise - exc_fall)
let skew[4] = abs(late_fall - exc_rise)
let skew_ns = vecmax(skew)*1e9
print skew_ns

* edge times, 10% to 90% of VREF
let lo = v(vsrc)[0]*0.1
let hi = v(vsrc)[0]*0.9
meas tran exc_tr trig v(exc) val=lo rise=2 targ v(exc) val=hi rise=2
meas tran segment_tf trig v(s0) val=hi fall=2 targ v(s0) val=lo fall=2
meas tran unit_tf trig v(b0) val=hi fall=2 targ v(b0) val=lo fall=2
let exc_rise_ns = exc_tr*1e9
let segment_fall_ns = segment_tf*1e9
let unit_fall_ns = unit_tf*1e9
print exc_rise_ns segment_fall_ns unit_fall_ns

* latency from EV at half DVDD to EXC
let ev_half = v(dvdd)[0]/2
meas tran ev_rise when v(ev)=ev_half rise=2
let latency_ns = (exc_rise - ev_rise)*1e9
print latency_ns

* settling at the 200 kHz and the 100 kHz strobe, 2.5 us and 4.5 us after the edge
let settle_fast = exc_rise + 2.5u
let settle_time = exc_rise + 4.5u
let exc_error = (v(exc) - v(vsrc))*1e6
let vref_error = (v(vref) - v(vsrc))*1e6
let idle_error = (v(b6) - v(vsrc))*1e6
meas tran exc_settle_fast_uv find exc_error at=$&settle_fast
meas tran idle_settle_fast_uv find idle_error at=$&settle_fast
meas tran exc_settle_uv find exc_error at=$&settle_time
meas tran vref_settle_uv find vref_error at=$&settle_time
meas tran idle_settle_uv find idle_error at=$&settle_time

* idle plate through precharge, before the second evaluate
meas tran idle_precharge_uv find idle_error at=10.9u

* reference dip on either edge
meas tran vref_low_rise min v(vref) from=11u to=12u
meas tran vref_low_fall min v(vref) from=16u to=17u
let vref_dip_mv = (v(vsrc)[0] - min(vref_low_rise, vref_low_fall))*1e3
print vref_dip_mv

* break-before-make, peak of the lower of the two gates
let gate_low = (v(xexc.gate_up) + v(xexc.gate_down) - abs(v(xexc.gate_up) - v(xexc.gate_down)))/2
meas tran gate_overlap_v max gate_low from=10.5u to=20.5u
let plate_low = (v(xs0.gate_up) + v(xs0.gate_down) - abs(v(xs0.gate_up) - v(xs0.gate_down)))/2
meas tran plate_overlap_v max plate_low from=10.5u to=20.5u

* idle gate held by its keeper through evaluate
meas tran idle_gate_min min v(xb6.gate_up) from=11.5u to=16u
let idle_gate_margin_v = idle_gate_min - v(vsrc)[0]
print idle_gate_margin_v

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
