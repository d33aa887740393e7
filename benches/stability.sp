Charge amplifier loop stability in precharge
.include ../build/xschem/ota_fc.spice
.include ../build/xschem/bias_cgm.spice
.include ../build/xschem/vref_filter.spice
.include ../build/xschem/reset_switch.spice

* supplies and reference
vavdd avdd 0 {vdd}
vref_source vref_board 0 {vref}
rref vref_board vref 100
cref vref 0 100p

* switch phases at AVDD level, 1 kohm and 5 ns edges
.param t_preset=2u t_eval=6u
vtrk trk_source 0 dc {vdd} pwl(0 {vdd} {t_eval} {vdd} {t_eval+5n} 0)
vtrkb trkb_source 0 dc 0 pwl(0 0 {t_eval} 0 {t_eval+5n} {vdd})
vrs rs_source 0 dc {vdd} pwl(0 {vdd} {t_eval+20n} {vdd} {t_eval+25n} 0)
vrsb rsb_source 0 dc 0 pwl(0 0 {t_eval+20n} 0 {t_eval+25n} {vdd})
vpre pre_source 0 dc 0 pwl(0 {vdd} {t_preset} {vdd} {t_preset+5n} 0)
vpreb preb_source 0 dc {vdd} pwl(0 0 {t_preset} 0 {t_preset+5n} {vdd})
rtrk trk_source trk 1k
rtrkb trkb_source trkb 1k
rrs rs_source rs 1k
rrsb rsb_source rsb 1k
rpre pre_source preset 1k
rpreb preb_source presetb 1k

* bias, reference filter and a comparator-like load on ICMP
xbias avdd 0 iota icmp bias_cgm
xfilter vref vreff trk trkb avdd 0 vref_filter
xcmp_ref icmp icmp avdd avdd sg13_hv_pmos w=2u l=4u ng=1

* charge amplifier, OUTP fed back onto VG through the reset switch
xdut avdd 0 vreff inn outp outn vreff iota rs rsb preset presetb ota_fc
xreset avdd 0 outp vg rs rsb reset_switch
vbreak vg inn dc 0 ac 0

* CF, top plates on VG
xcf1 vg outp cap_cmim w=2.53u l=2.53u
xcf2 vg outp cap_cmim w=2.53u l=2.53u
xcf3 vg outp cap_cmim w=2.53u l=2.53u
xcf4 vg outp cap_cmim w=2.53u l=2.53u
xcf5 vg outp cap_cmim w=2.53u l=2.53u
xcf6 vg outp cap_cmim w=2.53u l=2.53u
xcf7 vg outp cap_cmim w=2.53u l=2.53u
xcf8 vg outp cap_cmim w=2.53u l=2.53u
xcf9 vg outp cap_cmim w=2.53u l=2.53u
xcf10 vg outp cap_cmim w=2.53u l=2.53u
xcf11 vg outp cap_cmim w=2.53u l=2.53u
xcf12 vg outp cap_cmim w=2.53u l=2.53u
xcf13 vg outp cap_cmim w=2.53u l=2.53u
xcf14 vg outp cap_cmim w=2.53u l=2.53u
xcf15 vg outp cap_cmim w=2.53u l=2.53u
xcf16 vg outp cap_cmim w=2.53u l=2.53u

* OUTN dummy matching CF
xcd1 0 outn cap_cmim w=2.53u l=2.53u
xcd2 0 outn cap_cmim w=2.53u l=2.53u
xcd3 0 outn cap_cmim w=2.53u l=2.53u
xcd4 0 outn cap_cmim w=2.53u l=2.53u
xcd5 0 outn cap_cmim w=2.53u l=2.53u
xcd6 0 outn cap_cmim w=2.53u l=2.53u
xcd7 0 outn cap_cmim w=2.53u l=2.53u
xcd8 0 outn cap_cmim w=2.53u l=2.53u
xcd9 0 outn cap_cmim w=2.53u l=2.53u
xcd10 0 outn cap_cmim w=2.53u l=2.53u
xcd11 0 outn cap_cmim w=2.53u l=2.53u
xcd12 0 outn cap_cmim w=2.53u l=2.53u
xcd13 0 outn cap_cmim w=2.53u l=2.53u
xcd14 0 outn cap_cmim w=2.53u l=2.53u
xcd15 0 outn cap_cmim w=2.53u l=2.53u
xcd16 0 outn cap_cmim w=2.53u l=2.53u

* comparator input pair on both outputs
xcmp_tail cmp_tail icmp avdd avdd sg13_hv_pmos w=2u l=4u ng=1
xcmp_inp cmp_dp outn cmp_tail cmp_tail sg13_hv_pmos w=10u l=2u ng=2
xcmp_inn cmp_dn outp cmp_tail cmp_tail sg13_hv_pmos w=10u l=2u ng=2
xcmp_lp cmp_dp cmp_dp 0 0 sg13_hv_nmos w=2u l=20u ng=1
xcmp_ln cmp_dn cmp_dn 0 0 sg13_hv_nmos w=2u l=20u ng=1

* VG loads: 20 pF stray, 9.4 pF of array top plates, a 4 pF sensor to EXC
xstray1 vg 0 cap_cmim w=57.6u l=57.6u
xstray2 vg 0 cap_cmim w=57.6u l=57.6u
xstray3 vg 0 cap_cmim w=57.6u l=57.6u
xstray4 vg 0 cap_cmim w=57.6u l=57.6u
xarray1 vg vref cap_cmim w=55.9u l=55.9u
xarray2 vg vref cap_cmim w=55.9u l=55.9u
xsensor vg exc cap_cmim w=51.6u l=51.6u
vexc exc_source 0 dc 0 pwl(0 0 8u 0 8.005u 10m)
rexc exc_source exc 100

* Hold the CMFB control node at its switched-capacitor balance for the operating point only.
* The aid is open in the transient (raid) and behind 1 TH in the AC runs.
laid xdut.vctrl aid_mid 1e12
raid aid_mid aid 1e15
baid aid 0 v=0.5*v(outp)+0.5*v(outn)-v(vreff)+v(xdut.vbn)

* Break the common-mode loop at the sinks' transconductance (Bode's return ratio).
* The sinks' own gm is cancelled in AC by bcan, and itest injects in its place.
ebuffer ctrl_copy 0 xdut.vctrl 0 1
chigh ctrl_copy ctrl_ac 1
rhigh ctrl_ac 0 1
vgm gm_value 0 dc 0
bcan3 0 xdut.foldn i=v(ctrl_ac)*v(gm_value)
bcan4 0 xdut.foldp i=v(ctrl_ac)*v(gm_value)
itest3 xdut.foldn 0 dc 0 ac 0
itest4 xdut.foldp 0 dc 0 ac 0

.control
set num_threads=1

* settle in precharge after the preset
tran 5n 6u
let last = length(time) - 1
let outp_end = v(outp)[last]
let outn_end = v(outn)[last]
let vg_end = v(vg)[last]
let ctrl_end = v(xdut.vctrl)[last]
set outp_end = $&outp_end
set outn_end = $&outn_end
set vg_end = $&vg_end
set ctrl_end = $&ctrl_end

* compare the operating point of the AC runs with the settled transient
alter raid 1
op
let error_outp = abs(v(outp) - $outp_end)
let error_outn = abs(v(outn) - $outn_end)
let error_vg = abs(v(vg) - $vg_end)
let error_ctrl = abs(v(xdut.vctrl) - $ctrl_end)
compose op_errors values $&error_outp $&error_outn $&error_vg $&error_ctrl
let op_error_mv = 1e3*vecmax(op_errors)
print op_error_mv error_outp error_outn error_vg error_ctrl
print v(outp) v(outn) v(vg) v(xdut.vctrl) v(vreff) v(iota)
echo $outp_end $outn_end $vg_end $ctrl_end
let gm_sink = (@n.xdut.xm3.nsg13_hv_nmos[gm] + @n.xdut.xm4.nsg13_hv_nmos[gm])/2
set gm_sink = $&gm_sink

* differential loop, broken at INN
alter @vbreak[acmag] = 1
ac dec 20 10 1g
let loop_dm = -v(vg)/v(inn)
let loop_dm_db = db(loop_dm)
let loop_dm_deg = 180*cph(loop_dm)/pi
meas ac ugf_dm when loop_dm_db=0
meas ac phase_dm find loop_dm_deg at=ugf_dm
meas ac loop_dm_low find loop_dm_db at=10
let pm_dm_deg = 180 + phase_dm
let ugf_dm_mhz = ugf_dm/1e6
let dc_gain_db = loop_dm_low + 20*log10(2)
print pm_dm_deg ugf_dm_mhz dc_gain_db

* common-mode loop, broken at the sinks
alter @vbreak[acmag] = 0
alter vgm dc = $gm_sink
alter @itest3[acmag] = 1
alter @itest4[acmag] = 1
ac dec 20 10 1g
let loop_cm = -$gm_sink*v(xdut.vctrl)
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180*cph(loop_cm)/pi
meas ac ugf_cm when loop_cm_db=0
meas ac phase_cm find loop_cm_deg at=ugf_cm
let pm_cm_deg = 180 + phase_cm
let ugf_cm_mhz = ugf_cm/1e6
print pm_cm_deg ugf_cm_mhz

* evaluate: open the reset switch, then step EXC by 10 mV
alter vgm dc = 0
alter @itest3[acmag] = 0
alter @itest4[acmag] = 0
alter raid 1e15
tran 5n 12u
meas tran outp_start find v(outp) at=7.99u
meas tran outp_final find v(outp) at=12u
let level_half = outp_start + 0.5*(outp_final - outp_start)
let level_tenth = outp_start + 0.9*(outp_final - outp_start)
meas tran t_half when v(outp)=level_half td=8u
meas tran t_tenth when v(outp)=level_tenth td=8u
let tau_eval_us = 1e6*(t_tenth - t_half)/log(5)
print tau_eval_us
.endc
.end
