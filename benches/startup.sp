Bias, reference and CMFB start-up
.include ../spice/charge_amp.sp
.include ../build/xschem/ota_fc.spice
.include ../build/xschem/bias_cgm.spice
.include ../build/xschem/vref_filter.spice
.include ../build/xschem/reset_switch.spice
.include ../build/xschem/level_shifter.spice

* supplies and reference ramped from 0 V over 10 us, bias and OTA on supplies of their own to measure them
.param t_ramp=10u t_release=25u
vavdd avdd 0 pwl(0 0 {t_ramp} {vdd})
vavdd_bias avdd_bias 0 pwl(0 0 {t_ramp} {vdd})
vavdd_ota avdd_ota 0 pwl(0 0 {t_ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})
vref_source vref_board 0 pwl(0 0 {t_ramp} {vref})
rref vref_board vref 100
cref vref 0 100p

* reset released at 25 us, then precharge, evaluate from 30 us to 35 us and from 40 us to 45 us
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release+5n} {dvdd})
vtrk trk_source 0 pwl(0 0 {t_ramp} {dvdd} 30u {dvdd} 30.005u 0 35.02u 0 35.025u {dvdd} 40u {dvdd} 40.005u 0 45u 0)
vrs rs_source 0 pwl(0 0 {t_ramp} {dvdd} 30.02u {dvdd} 30.025u 0 35u 0 35.005u {dvdd} 40.02u {dvdd} 40.025u 0 45u 0)
rrst rst_source rst_n 1k
rtrk trk_source trk 1k
rrs rs_source rs 1k
xls_rst dvdd avdd 0 rst_n presetb_h preset_h level_shifter
xls_trk dvdd avdd 0 trk trk_h trk_hb level_shifter
xls_rs dvdd avdd 0 rs rs_h rs_hb level_shifter

* bias, with a comparator-like load on ICMP and the OTA reference current measured
xbias avdd_bias 0 iota icmp bias_cgm
xcmp_ref icmp_load icmp_load avdd avdd sg13_hv_pmos w=2u l=4u ng=1
vicmp icmp_load icmp dc 0
viota iota_ota iota dc 0

* reference filter and charge amplifier
xfilter vref vreff vrefc trk_h trk_hb preset_h 0 vref_filter
xamp avdd_ota 0 vg vreff vrefc outp outn iota_ota rs_h rs_hb preset_h presetb_h charge_amp

* VG loads: 20 pF stray, 9.4 pF of array top plates to VREF, a 4 pF sensor to EXC at VSS
xstray1 vg 0 cap_cmim w=57.6u l=57.6u
xstray2 vg 0 cap_cmim w=57.6u l=57.6u
xstray3 vg 0 cap_cmim w=57.6u l=57.6u
xstray4 vg 0 cap_cmim w=57.6u l=57.6u
xarray1 vg vref cap_cmim w=55.9u l=55.9u
xarray2 vg vref cap_cmim w=55.9u l=55.9u
xsensor vg 0 cap_cmim w=51.6u l=51.6u

.control
set num_threads=1
tran 10n 45u

* bias start: the last time the OTA reference current is more than 10% off its final value
meas tran iota_final find i(viota) at=44.9u
let iota_error = abs(i(viota)/iota_final - 1)
let outside = time*(iota_error gt 0.1)
let bias_start = vecmax(outside) - 10u
let bias_start_us = 1e6*bias_start
if bias_start_us < 0
  let bias_start_us = 0
end

* final currents at the end of the second precharge
meas tran icmp_final find i(vicmp) at=39.9u
meas tran ibias_final find i(vavdd_bias) at=39.9u
meas tran iota_supply find i(vavdd_ota) at=39.9u
let iota_ua = 1e6*iota_final
let ibias_ua = -1e6*ibias_final
let iota_supply_ua = -1e6*iota_supply
let icmp_ua = 1e6*icmp_final
print bias_start_us iota_ua icmp_ua ibias_ua iota_supply_ua

* VREFF at the release of RST_N and the output common mode before the first two evaluates
meas tran vreff_release find v(vreff) at=24.9u
meas tran vref_release find v(vref) at=24.9u
meas tran outp_first find v(outp) at=29.9u
meas tran outn_first find v(outn) at=29.9u
meas tran vreff_first find v(vreff) at=29.9u
meas tran outp_second find v(outp) at=39.9u
meas tran outn_second find v(outn) at=39.9u
meas tran vreff_second find v(vreff) at=39.9u
let vreff_release_uv = 1e6*(vreff_release - vref_release)
let cm_error_first_mv = 1e3*((outp_first + outn_first)/2 - vreff_first)
let cm_error_second_mv = 1e3*((outp_second + outn_second)/2 - vreff_second)
print vreff_release_uv cm_error_first_mv cm_error_second_mv
rusage time
.endc
.end
