CMFB refresh over several periods with OUTP swinging
.include ../spice/charge_amp.sp
.include ../build/xschem/ota_fc.spice
.include ../build/xschem/bias_cgm.spice
.include ../build/xschem/vref_filter.spice
.include ../build/xschem/reset_switch.spice
.include ../build/xschem/level_shifter.spice

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_board 0 {vref}
rref vref_board vref 100
cref vref 0 100p

* Phases at DVDD through the level shifters, as in the converter, because the CMFB error depends on
* the skew between RS_H and RS_HB. Preset until 2 us, then 100 kHz periods with evaluate from 6 us.
vrst rst_source 0 pwl(0 0 2u 0 2.005u {dvdd})
vtrk trk_source 0 pulse({dvdd} 0 6u 5n 5n 5.015u 10u)
vrs rs_source 0 pulse({dvdd} 0 6.02u 5n 5n 4.975u 10u)
rrst rst_source rst_n 1k
rtrk trk_source trk 1k
rrs rs_source rs 1k
xls_rst dvdd avdd 0 rst_n presetb_h preset_h level_shifter
xls_trk dvdd avdd 0 trk trk_h trk_hb level_shifter
xls_rs dvdd avdd 0 rs rs_h rs_hb level_shifter

* bias, reference filter and charge amplifier
xbias avdd 0 iota icmp bias_cgm
xcmp_ref icmp icmp avdd avdd sg13_hv_pmos w=2u l=4u ng=1
xfilter vref vreff vrefc trk_h trk_hb preset_h 0 vref_filter
xamp avdd 0 vg vreff vrefc outp outn iota rs_h rs_hb preset_h presetb_h charge_amp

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

* EXC steps of 21 mV in the first half of every evaluate, up and down in turn, so that OUTP swings
* 0.5 V below and above VREFF and returns before the evaluate ends
vexc_up exc_mid 0 pulse(0 21m 6.1u 5n 5n 2.395u 20u)
vexc_down exc_source exc_mid pulse(0 -21m 16.1u 5n 5n 2.395u 20u)
rexc exc_source exc 100

.control
set num_threads=1
save v(outp) v(outn) v(vreff)
tran 10n 61u
let cm_error = 1e3*(0.5*v(outp) + 0.5*v(outn) - v(vreff))

* sixth period: end of precharge, evaluate before the step, OUTP 0.5 V above, after the return
meas tran cm_pre_mv find cm_error at=55.9u
meas tran cm_eval_mv find cm_error at=56.09u
meas tran cm_high_mv find cm_error at=58.4u
meas tran outp_high find v(outp) at=58.4u
meas tran cm_return_mv find cm_error at=60.9u

* fifth period: OUTP 0.5 V below
meas tran cm_low_mv find cm_error at=48.4u
meas tran outp_low find v(outp) at=48.4u

* first refresh, for comparison with the stability bench
meas tran cm_first_mv find cm_error at=15.9u
print cm_first_mv cm_pre_mv cm_eval_mv cm_low_mv cm_high_mv cm_return_mv outp_low outp_high
rusage time
.endc
.end
