Charge amplifier loop stability and common mode
.include ../build/xschem/ota_fc.spice
.include ../build/xschem/bias_cgm.spice
.include ../build/xschem/vref_filter.spice
.include ../build/xschem/reset_switch.spice

* supplies and reference
vavdd avdd 0 {vdd}
vref_source vref_board 0 {vref}
rref vref_board vref 100
cref vref 0 100p

* Switch phases at AVDD level, 1 kohm and 5 ns edges. Preset until 2 us, precharge until 6 us, one
* evaluate from 6 us to 9 us and precharge again, so that the CMFB runs one whole refresh.
.param t_preset=2u t_eval=6u t_back=9u
vtrk trk_source 0 dc {vdd} pwl(0 {vdd} {t_eval} {vdd} {t_eval+5n} 0 {t_back+20n} 0 {t_back+25n} {vdd})
vtrkb trkb_source 0 dc 0 pwl(0 0 {t_eval} 0 {t_eval+5n} {vdd} {t_back+20n} {vdd} {t_back+25n} 0)
vrs rs_source 0 dc {vdd} pwl(0 {vdd} {t_eval+20n} {vdd} {t_eval+25n} 0 {t_back} 0 {t_back+5n} {vdd})
vrsb rsb_source 0 dc 0 pwl(0 0 {t_eval+20n} 0 {t_eval+25n} {vdd} {t_back} {vdd} {t_back+5n} 0)
vpre pre_source 0 dc 0 pwl(0 {vdd} {t_preset} {vdd} {t_preset+5n} 0)
vpreb preb_source 0 dc {vdd} pwl(0 0 {t_preset} 0 {t_preset+5n} {vdd})
rtrk trk_source trk 1k
rtrkb trkb_source trkb 1k
rrs rs_source rs 1k
rrsb rsb_source rsb 1k
rpre pre_source preset 1k
rpreb preb_source presetb 1k

* wire loads of the phase nets, which without them stop the run at ff_hot
ctrk trk 0 20f
ctrkb trkb 0 20f
crs rs 0 20f
crsb rsb 0 20f
cpre preset 0 20f
cpreb presetb 0 20f

* bias, reference filter and a comparator-like load on ICMP
xbias avdd 0 iota icmp bias_cgm
xfilter vref vreff vrefc trk trkb preset 0 vref_filter
xcmp_ref icmp icmp avdd avdd sg13_hv_pmos w=2u l=4u ng=1

* charge amplifier, OUTP fed back onto VG through the reset switch
xdut avdd 0 vreff inn outp outn vrefc iota rs rsb preset presetb ota_fc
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
vexc exc_source 0 dc 0 pwl(0 0 6.1u 0 6.105u 10m 8.9u 10m 8.905u 0)
rexc exc_source exc 100

* Pin the operating point of the AC runs to the settled transient. The aid holds the CMFB control
* node so that the output common mode and VCTRL take the values that the transient settled to; it is
* open in the transient (raid) and behind 1 TH in the AC runs.
vpin_cm pin_cm 0 dc 0
vpin_ctrl pin_ctrl 0 dc 0
laid xdut.vctrl aid_mid 1e12
raid aid_mid aid 1e15
baid aid 0 v=0.5*v(outp)+0.5*v(outn)-v(pin_cm)+v(pin_ctrl)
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

* preset, precharge, one evaluate with a 10 mV EXC step, precharge again
tran 10n 14u
meas tran outp_pre find v(outp) at=5.9u
meas tran outn_pre find v(outn) at=5.9u
meas tran vreff_pre find v(vreff) at=5.9u
meas tran vg_pre find v(vg) at=5.9u
meas tran ctrl_pre find v(xdut.vctrl) at=5.9u
meas tran outp_end find v(outp) at=13.9u
meas tran outn_end find v(outn) at=13.9u
meas tran vreff_end find v(vreff) at=13.9u
let cm_error_preset_mv = 1e3*((outp_pre + outn_pre)/2 - vreff_pre)
let cm_error_mv = 1e3*((outp_end + outn_end)/2 - vreff_end)
let cm_pre = (outp_pre + outn_pre)/2
set outp_pre = $&outp_pre
set outn_pre = $&outn_pre
set vg_pre = $&vg_pre
set ctrl_pre = $&ctrl_pre

* evaluate time constant from the EXC step
meas tran outp_start find v(outp) at=6.09u
meas tran outp_final find v(outp) at=8.8u
let level_half = outp_start + 0.5*(outp_final - outp_start)
let level_tenth = outp_start + 0.9*(outp_final - outp_start)
meas tran t_half when v(outp)=$&level_half td=6.1u
meas tran t_tenth when v(outp)=$&level_tenth td=6.1u
let tau_eval_us = 1e6*(t_tenth - t_half)/log(5)
print cm_error_preset_mv cm_error_mv tau_eval_us

* operating point of the AC runs, pinned to the precharge at 5.9 us
alter vpin_cm dc = $&cm_pre
alter vpin_ctrl dc = $ctrl_pre
alter raid 1
op
let error_outp = abs(v(outp) - $outp_pre)
let error_outn = abs(v(outn) - $outn_pre)
let error_vg = abs(v(vg) - $vg_pre)
let error_ctrl = abs(v(xdut.vctrl) - $ctrl_pre)
compose op_errors values $&error_outp $&error_outn $&error_vg $&error_ctrl
let op_error_mv = 1e3*vecmax(op_errors)
print op_error_mv
let gm_sink = (@n.xdut.xm3.nsg13_hv_nmos[gm] + @n.xdut.xm4.nsg13_hv_nmos[gm])/2
set gm_sink = $&gm_sink

* differential loop, broken at INN
alter @vbreak[acmag] = 1
ac dec 10 10 1g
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
ac dec 10 10 1g
let loop_cm = -$gm_sink*v(xdut.vctrl)
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180*cph(loop_cm)/pi
meas ac ugf_cm when loop_cm_db=0
meas ac phase_cm find loop_cm_deg at=ugf_cm
let pm_cm_deg = 180 + phase_cm
let ugf_cm_mhz = ugf_cm/1e6
print pm_cm_deg ugf_cm_mhz
rusage time
.endc
.end
