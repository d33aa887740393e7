Comparator decision, offset, gain, recovery and current
.include ../build/xschem/comparator.spice

* apply supplies and the bias sink
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref iref 0 5u

* strobe from a DVDD gate, every 5 us
vstb stb_src 0 pulse(0 {dvdd} 2.5u 0.5n 0.5n 2.5u 5u)
rstb stb_src stb 2k

* set common mode and difference during each low strobe
* The strobes are: one to settle, +-1 mV at 0.6, 1.0 and 1.4 V, full scale up with a 1 mV
* decision after it, full scale down with a 1 mV decision after it, then a ten-step trip-point
* search at each of 0.6, 1.0 and 1.4 V.
vcm cm 0 pwl(0u 1 5.1u 1 5.12u 0.6 10.1u 0.6 10.12u 0.6 15.1u 0.6
+ 15.12u 1 20.1u 1 20.12u 1 25.1u 1 25.12u 1.4 30.1u 1.4
+ 30.12u 1.4 35.1u 1.4 35.12u 1.26 40.1u 1.26 40.12u 1 45.1u 1
+ 45.12u 1.26 50.1u 1.26 50.12u 1 55.1u 1 55.12u 0.6 105.1u 0.6
+ 105.12u 1 155.1u 1 155.12u 1.4)
vvd vd 0 pwl(0u 0.001 5.1u 0.001 5.12u 0.001 10.1u 0.001 10.12u -0.001 15.1u -0.001
+ 15.12u 0.001 20.1u 0.001 20.12u -0.001 25.1u -0.001 25.12u 0.001 30.1u 0.001
+ 30.12u -0.001 35.1u -0.001 35.12u 2.42 40.1u 2.42 40.12u -0.001 45.1u -0.001
+ 45.12u -2.42 50.1u -2.42 50.12u 0.001 55.1u 0.001 55.12u 0)

* search the trip point at 0.6, 1.0 and 1.4 V
.param search_start=57.5u strobe_period=5u
.include include/trip_search.sp

* drive the inputs through the OTA output impedance
bp inp_src 0 v = v(cm) + (v(vd) + v(vs))/2
bn inn_src 0 v = v(cm) - (v(vd) + v(vs))/2
rinp inp_src inp 100k
rinn inn_src inn 100k
cinp inp 0 1p
cinn inn 0 1p

xdut avdd dvdd 0 inp inn stb out rdy iref comparator

* load OUT and RDY with a wire and a logic gate each
cout out 0 5f
xmpo outb out dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xmno outb out 0 0 sg13_lv_nmos w=0.15u l=0.13u
crdy rdy 0 2f
xmpr rdyb rdy dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u
xmnr rdyb rdy 0 0 sg13_lv_nmos w=0.15u l=0.13u

.control
set num_threads=1
save v(stb) v(out) v(rdy) v(inp) v(inn) v(vs) v(dvdd) v(avdd) vavdd#branch vdvdd#branch
+ v(xdut.tail) v(xdut.ap) v(xdut.an) v(xdut.ckn) v(xdut.ck) v(xdut.lt) v(xdut.p1) v(xdut.p2) v(xdut.oa) v(xdut.ob) v(xdut.stbn) v(xdut.sn) v(xdut.rn) v(xdut.nrdy) v(iref)
echo "comparator: 41 strobes"
tran 5n 207.5u
let half = v(dvdd)[0]/2
let top = v(avdd)[0]

* read each decision at the end of the strobe and again before the next strobe
* KEEP must hold within a tenth of DVDD of its rail while the latch is reset.
meas tran cm06p_end find v(out) at=9.95u
meas tran cm06p_held find v(out) at=12.45u
let cm06p_ok = (cm06p_end gt half) * (cm06p_held gt 1.8*half)
meas tran cm06n_end find v(out) at=14.95u
meas tran cm06n_held find v(out) at=17.45u
let cm06n_ok = (cm06n_end lt half) * (cm06n_held lt 0.2*half)
meas tran cm10p_end find v(out) at=19.95u
meas tran cm10p_held find v(out) at=22.45u
let cm10p_ok = (cm10p_end gt half) * (cm10p_held gt 1.8*half)
meas tran cm10n_end find v(out) at=24.95u
meas tran cm10n_held find v(out) at=27.45u
let cm10n_ok = (cm10n_end lt half) * (cm10n_held lt 0.2*half)
meas tran cm14p_end find v(out) at=29.95u
meas tran cm14p_held find v(out) at=32.45u
let cm14p_ok = (cm14p_end gt half) * (cm14p_held gt 1.8*half)
meas tran cm14n_end find v(out) at=34.95u
meas tran cm14n_held find v(out) at=37.45u
let cm14n_ok = (cm14n_end lt half) * (cm14n_held lt 0.2*half)
meas tran fsp_end find v(out) at=39.95u
meas tran fsp_held find v(out) at=42.45u
let fsp_ok = (fsp_end gt half) * (fsp_held gt 1.8*half)
meas tran recn_end find v(out) at=44.95u
meas tran recn_held find v(out) at=47.45u
let recn_ok = (recn_end lt half) * (recn_held lt 0.2*half)
meas tran fsn_end find v(out) at=49.95u
meas tran fsn_held find v(out) at=52.45u
let fsn_ok = (fsn_end lt half) * (fsn_held lt 0.2*half)
meas tran recp_end find v(out) at=54.95u
meas tran recp_held find v(out) at=57.45u
let recp_ok = (recp_end gt half) * (recp_held gt 1.8*half)
let decide_cm06_ok = cm06p_ok * cm06n_ok
let decide_cm10_ok = cm10p_ok * cm10n_ok
let decide_cm14_ok = cm14p_ok * cm14n_ok
let fullscale_ok = fsp_ok * fsn_ok
let recovery_ok = recn_ok * recp_ok
* largest change of KEEP from the end of a strobe to the next
let droop = 0
let droop = (abs(cm06p_held - cm06p_end) gt droop ? abs(cm06p_held - cm06p_end) : droop)
let droop = (abs(cm06n_held - cm06n_end) gt droop ? abs(cm06n_held - cm06n_end) : droop)
let droop = (abs(cm10p_held - cm10p_end) gt droop ? abs(cm10p_held - cm10p_end) : droop)
let droop = (abs(cm10n_held - cm10n_end) gt droop ? abs(cm10n_held - cm10n_end) : droop)
let droop = (abs(cm14p_held - cm14p_end) gt droop ? abs(cm14p_held - cm14p_end) : droop)
let droop = (abs(cm14n_held - cm14n_end) gt droop ? abs(cm14n_held - cm14n_end) : droop)
let droop = (abs(fsp_held - fsp_end) gt droop ? abs(fsp_held - fsp_end) : droop)
let droop = (abs(recn_held - recn_end) gt droop ? abs(recn_held - recn_end) : droop)
let droop = (abs(fsn_held - fsn_end) gt droop ? abs(fsn_held - fsn_end) : droop)
let droop = (abs(recp_held - recp_end) gt droop ? abs(recp_held - recp_end) : droop)
let keep_droop_mv = droop*1e3

* time every 1 mV decision from the strobe to ready
meas tran t_cm06p trig v(stb) val={half} td=7.4u rise=1 targ v(rdy) val={half} td=7.4u rise=1
meas tran t_cm06n trig v(stb) val={half} td=12.4u rise=1 targ v(rdy) val={half} td=12.4u rise=1
meas tran t_cm10p trig v(stb) val={half} td=17.4u rise=1 targ v(rdy) val={half} td=17.4u rise=1
meas tran t_cm10n trig v(stb) val={half} td=22.4u rise=1 targ v(rdy) val={half} td=22.4u rise=1
meas tran t_cm14p trig v(stb) val={half} td=27.4u rise=1 targ v(rdy) val={half} td=27.4u rise=1
meas tran t_cm14n trig v(stb) val={half} td=32.4u rise=1 targ v(rdy) val={half} td=32.4u rise=1
meas tran t_recn trig v(stb) val={half} td=42.4u rise=1 targ v(rdy) val={half} td=42.4u rise=1
meas tran t_recp trig v(stb) val={half} td=52.4u rise=1 targ v(rdy) val={half} td=52.4u rise=1
let decision = t_cm06p
let decision = (t_cm06n gt decision ? t_cm06n : decision)
let decision = (t_cm10p gt decision ? t_cm10p : decision)
let decision = (t_cm10n gt decision ? t_cm10n : decision)
let decision = (t_cm14p gt decision ? t_cm14p : decision)
let decision = (t_cm14n gt decision ? t_cm14n : decision)
let decision = (t_recn gt decision ? t_recn : decision)
let decision = (t_recp gt decision ? t_recp : decision)
let decision_ns = decision*1e9

* take the preamplifier gain from the settled +-1 mV inputs
let preout = v(xdut.an) - v(xdut.ap)
meas tran d_cm06p find preout at=7.49u
meas tran d_cm06n find preout at=12.49u
meas tran d_cm10p find preout at=17.49u
meas tran d_cm10n find preout at=22.49u
meas tran d_cm14p find preout at=27.49u
meas tran d_cm14n find preout at=32.49u
let gain_cm06 = (d_cm06p - d_cm06n)/2m
let gain_cm10 = (d_cm10p - d_cm10n)/2m
let gain_cm14 = (d_cm14p - d_cm14n)/2m

* read each trip point, and fail where a search ran to its end
meas tran vs_cm06 find v(vs) at=105u
meas tran vs_cm10 find v(vs) at=155u
meas tran vs_cm14 find v(vs) at=205u
let offset_cm06_mv = vs_cm06*1e3
let offset_cm10_mv = vs_cm10*1e3
let offset_cm14_mv = vs_cm14*1e3
if abs(offset_cm06_mv) > 63.9 or abs(offset_cm10_mv - offset_cm06_mv) > 63.9 or abs(offset_cm14_mv - offset_cm10_mv) > 63.9
  echo Error: a trip-point search ran to its end of +-63.9 mV
  print offset_cm06_mv offset_cm10_mv offset_cm14_mv
  quit 1
end

* average supply current over the ten checked strobes
meas tran iavdd_avg avg vavdd#branch from=5u to=55u
meas tran idvdd_avg avg vdvdd#branch from=5u to=55u
let i_avdd_ua = -iavdd_avg*1e6
let i_dvdd_ua = -idvdd_avg*1e6
let i_avg_ua = i_avdd_ua + i_dvdd_ua

* find the worst excursion of an internal node outside its rails
let excursion = 0
meas tran hi_iref max v(iref)
meas tran lo_iref min v(iref)
let excursion = (hi_iref - top gt excursion ? hi_iref - top : excursion)
let excursion = (-lo_iref gt excursion ? -lo_iref : excursion)
meas tran hi_tail max v(xdut.tail)
meas tran lo_tail min v(xdut.tail)
let excursion = (hi_tail - top gt excursion ? hi_tail - top : excursion)
let excursion = (-lo_tail gt excursion ? -lo_tail : excursion)
meas tran hi_ap max v(xdut.ap)
meas tran lo_ap min v(xdut.ap)
let excursion = (hi_ap - top gt excursion ? hi_ap - top : excursion)
let excursion = (-lo_ap gt excursion ? -lo_ap : excursion)
meas tran hi_an max v(xdut.an)
meas tran lo_an min v(xdut.an)
let excursion = (hi_an - top gt excursion ? hi_an - top : excursion)
let excursion = (-lo_an gt excursion ? -lo_an : excursion)
meas tran hi_ckn max v(xdut.ckn)
meas tran lo_ckn min v(xdut.ckn)
let excursion = (hi_ckn - top gt excursion ? hi_ckn - top : excursion)
let excursion = (-lo_ckn gt excursion ? -lo_ckn : excursion)
meas tran hi_ck max v(xdut.ck)
meas tran lo_ck min v(xdut.ck)
let excursion = (hi_ck - top gt excursion ? hi_ck - top : excursion)
let excursion = (-lo_ck gt excursion ? -lo_ck : excursion)
meas tran hi_lt max v(xdut.lt)
meas tran lo_lt min v(xdut.lt)
let excursion = (hi_lt - top gt excursion ? hi_lt - top : excursion)
let excursion = (-lo_lt gt excursion ? -lo_lt : excursion)
meas tran hi_p1 max v(xdut.p1)
meas tran lo_p1 min v(xdut.p1)
let excursion = (hi_p1 - top gt excursion ? hi_p1 - top : excursion)
let excursion = (-lo_p1 gt excursion ? -lo_p1 : excursion)
meas tran hi_p2 max v(xdut.p2)
meas tran lo_p2 min v(xdut.p2)
let excursion = (hi_p2 - top gt excursion ? hi_p2 - top : excursion)
let excursion = (-lo_p2 gt excursion ? -lo_p2 : excursion)
meas tran hi_oa max v(xdut.oa)
meas tran lo_oa min v(xdut.oa)
let excursion = (hi_oa - top gt excursion ? hi_oa - top : excursion)
let excursion = (-lo_oa gt excursion ? -lo_oa : excursion)
meas tran hi_ob max v(xdut.ob)
meas tran lo_ob min v(xdut.ob)
let excursion = (hi_ob - top gt excursion ? hi_ob - top : excursion)
let excursion = (-lo_ob gt excursion ? -lo_ob : excursion)
meas tran hi_stbn max v(xdut.stbn)
meas tran lo_stbn min v(xdut.stbn)
let excursion = (hi_stbn - 2*half gt excursion ? hi_stbn - 2*half : excursion)
let excursion = (-lo_stbn gt excursion ? -lo_stbn : excursion)
meas tran hi_sn max v(xdut.sn)
meas tran lo_sn min v(xdut.sn)
let excursion = (hi_sn - 2*half gt excursion ? hi_sn - 2*half : excursion)
let excursion = (-lo_sn gt excursion ? -lo_sn : excursion)
meas tran hi_rn max v(xdut.rn)
meas tran lo_rn min v(xdut.rn)
let excursion = (hi_rn - 2*half gt excursion ? hi_rn - 2*half : excursion)
let excursion = (-lo_rn gt excursion ? -lo_rn : excursion)
meas tran hi_nrdy max v(xdut.nrdy)
meas tran lo_nrdy min v(xdut.nrdy)
let excursion = (hi_nrdy - 2*half gt excursion ? hi_nrdy - 2*half : excursion)
let excursion = (-lo_nrdy gt excursion ? -lo_nrdy : excursion)
let excursion_mv = excursion*1e3

print decide_cm06_ok decide_cm10_ok decide_cm14_ok fullscale_ok recovery_ok
print offset_cm06_mv offset_cm10_mv offset_cm14_mv gain_cm06 gain_cm10 gain_cm14
print decision_ns keep_droop_mv i_avg_ua i_avdd_ua i_dvdd_ua excursion_mv
rusage time
.endc
.end
