Hescap code noise, an estimate from .noise
.include ../spice/charge_amp.sp
.include ../build/xschem/ota_fc.spice
.include ../build/xschem/bias_cgm.spice
.include ../build/xschem/vref_filter.spice
.include ../build/xschem/reset_switch.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/exc_driver.spice
.include ../build/xschem/fine_array.spice
.include ../build/xschem/coarse_array.spice

* apply supplies and VREF from 100 ohm with the board's 100 pF
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_board 0 {vref}
rref vref_board vref 100
cref vref 0 100p

* Hold evaluate with the VREFF hold and the reset switch open, the preset released, EV high and the
* strobe low, from AVDD and DVDD levels behind 1 kohm. The reset switch has sources of its own, so
* that the control section can close it for the reset noise.
vphase_low phase_low 0 0
vphase_high phase_high 0 {vdd}
vlogic_high logic_high 0 {dvdd}
vreset reset_level 0 0
vreset_bar reset_bar_level 0 {vdd}
rtrk phase_low trk 1k
rtrkb phase_high trkb 1k
rrs reset_level rs 1k
rrsb reset_bar_level rsb 1k
rpre phase_low preset 1k
rpreb phase_high presetb 1k
rev logic_high ev 1k
rstb phase_low stb 1k

* add bias and reference filter
xbias avdd 0 iota icmp bias_cgm
xfilter vref vreff vrefc trk trkb preset 0 vref_filter

* place the charge amplifier, its non-inverting input behind the noise gain probe
vgain vreff vreff_amp dc 0 ac 0
xamp avdd 0 vg vreff_amp vrefc outp outn iota rs rsb preset presetb charge_amp

* load OUTP and OUTN with the comparator
xcomp avdd dvdd 0 outn outp stb keep rdy icmp comparator

* add excitation and the half-unit rounding capacitor
xexc avdd dvdd 0 vref ev exc release sink_n exc_driver
xhalf1 vg half cap_cmim w=2.53u l=2.53u
xhalf2 half exc cap_cmim w=2.53u l=2.53u
xhalf_clear half rs 0 0 sg13_hv_nmos w=0.3u l=0.45u

* Trial code 460 units, coarse segments 0 to 2 and fine bits 4 to 6 (112 units) at VSS, the rest
* at VREF. The plates are held from VREF and VSS through 1 kohm, about a bit driver's on-resistance,
* whose thermal noise stands in for the drivers'. The bit drivers themselves are left out, because
* their dynamic nodes (PULL of a trial bit sits between two off transistors) stop Newton at ss_cold.
rplate_fine0 vref plate_fine0 1k
rplate_fine1 vref plate_fine1 1k
rplate_fine2 vref plate_fine2 1k
rplate_fine3 vref plate_fine3 1k
rplate_fine4 0 plate_fine4 1k
rplate_fine5 0 plate_fine5 1k
rplate_fine6 0 plate_fine6 1k
rplate_coarse0 0 plate_coarse0 1k
rplate_coarse1 0 plate_coarse1 1k
rplate_coarse2 0 plate_coarse2 1k
rplate_coarse3 vref plate_coarse3 1k
rplate_coarse4 vref plate_coarse4 1k
rplate_coarse5 vref plate_coarse5 1k
rplate_coarse6 vref plate_coarse6 1k
xfine vg plate_fine0 plate_fine1 plate_fine2 plate_fine3 plate_fine4 plate_fine5 plate_fine6 0 fine_array
xcoarse vg plate_coarse0 plate_coarse1 plate_coarse2 plate_coarse3 plate_coarse4 plate_coarse5
+ plate_coarse6 0 coarse_array

* drive a 4.6 pF bench sensor, with its 10 pS and 10 pF on each terminal, through the charge probe
vcharge exc exc_sensor dc 0 ac 0
csensor exc_sensor vg 4.6p
rleak exc_sensor vg 100g
cstray_exc exc 0 10p
cstray_vg vg 0 10p

* add estimated wire loads, with driver outputs on the plates and 14 driver inputs on the phases
xcw_vref vref 0 cparasitic C=50f
xcw_vreff vreff 0 cparasitic C=10f
xcw_vreff_amp vreff_amp 0 cparasitic C=10f
xcw_vrefc vrefc 0 cparasitic C=20f
xcw_vg vg 0 cparasitic C=50f
xcw_outp outp 0 cparasitic C=20f
xcw_outn outn 0 cparasitic C=20f
xcw_exc exc 0 cparasitic C=50f
xcw_exc_sensor exc_sensor 0 cparasitic C=5f
xcw_half half 0 cparasitic C=1f
xcw_iota iota 0 cparasitic C=10f
xcw_icmp icmp 0 cparasitic C=10f
xcw_trk trk 0 cparasitic C=10f
xcw_trkb trkb 0 cparasitic C=10f
xcw_rs rs 0 cparasitic C=10f
xcw_rsb rsb 0 cparasitic C=10f
xcw_preset preset 0 cparasitic C=10f
xcw_presetb presetb 0 cparasitic C=10f
xcw_ev ev 0 cparasitic C=5f
xcw_stb stb 0 cparasitic C=5f
xcw_keep keep 0 cparasitic C=20f
xcw_rdy rdy 0 cparasitic C=20f
xcw_release release 0 cparasitic C=50f
xcw_sink_n sink_n 0 cparasitic C=50f
xcw_plate_fine0 plate_fine0 0 cparasitic C=5f
xcw_plate_fine1 plate_fine1 0 cparasitic C=5f
xcw_plate_fine2 plate_fine2 0 cparasitic C=5f
xcw_plate_fine3 plate_fine3 0 cparasitic C=5f
xcw_plate_fine4 plate_fine4 0 cparasitic C=5f
xcw_plate_fine5 plate_fine5 0 cparasitic C=5f
xcw_plate_fine6 plate_fine6 0 cparasitic C=5f
xcw_plate_coarse0 plate_coarse0 0 cparasitic C=5f
xcw_plate_coarse1 plate_coarse1 0 cparasitic C=5f
xcw_plate_coarse2 plate_coarse2 0 cparasitic C=5f
xcw_plate_coarse3 plate_coarse3 0 cparasitic C=5f
xcw_plate_coarse4 plate_coarse4 0 cparasitic C=5f
xcw_plate_coarse5 plate_coarse5 0 cparasitic C=5f
xcw_plate_coarse6 plate_coarse6 0 cparasitic C=5f

* Operating point aids, noiseless and open in the band. In evaluate VG, VREFF and the CMFB control
* node hold charge and have no DC path. A DC path from OUTP to VG in place of the open reset switch
* gives no Newton solution, or at 1 Pohm leaves the OTA at its rail from the pA of gmin on VG, so
* the zero-residue point of evaluate is pinned instead. VG, OUTP and OUTN are held at the precharge
* level and VCTRL at VBN, where the switched-capacitor CMFB settles when the output common mode
* equals VCM, each through 1 PH, a short at DC and an open above 1 Hz. VREFF is held at VREFC, where
* the hold left it, through 1 Tohm, because an inductor there stops Newton as well. The pA of gmin
* on VREFF moves it by about 1 mV.
vpin pin_level 0 {vref}
ldc_vg vg pin_level 1e15
ldc_outp outp pin_level 1e15
ldc_outn outn pin_level 1e15
ldc_ctrl xamp.xota.vctrl xamp.xota.vbn 1e15
rdc_vreff vreff vrefc 1e12 noisy=0

* measure the unit on a probe copy of the fine array, plates driven and top held at 0 V
vunit unit_plates 0 dc 0 ac 0
vunit_top unit_top 0 dc 0
xunit unit_top unit_plates unit_plates unit_plates unit_plates unit_plates unit_plates unit_plates 0 fine_array

* read the die temperature in kelvin, for kT/C
bkelvin kelvin 0 v=temper + 273.15

.control
set num_threads=1

* solve evaluate at zero residue
op
let pin_outp_ua = 1e6*i(ldc_outp)
let pin_outn_ua = 1e6*i(ldc_outn)
print pin_outp_ua pin_outn_ua
set vref_level = $&v(vref)
set avdd_level = $&v(avdd)
set die_kelvin = $&v(kelvin)

* measure the charge gain to OUTP - OUTN and the fine unit at 1 kHz
alter @vcharge[acmag] = 1
alter @vunit[acmag] = 1
ac lin 1 1k 1k
let gain_charge = abs(v(outp) - v(outn))/4.6p
let gain_exc = abs(v(outp) - v(outn))
let unit = abs(i(vunit_top))/(2*pi*1e3*127)
let unit_ff = 1e15*unit
let lsb_decision_mv = 1e3*gain_charge*$vref_level*unit
print unit_ff lsb_decision_mv
set gain_charge = $&gain_charge
set gain_exc = $&gain_exc
set unit = $&unit

* measure the whole VG capacitance from the noise gain of the OTA input at 1 kHz
alter @vcharge[acmag] = 0
alter @vunit[acmag] = 0
alter @vgain[acmag] = 1
ac lin 1 1k 1k
let capacitance_vg = 4.6p*abs(v(outp) - v(outn))/$gain_exc
let capacitance_vg_pf = 1e12*capacitance_vg
let noise_gain = capacitance_vg/(16*$unit)
print capacitance_vg_pf noise_gain
set capacitance_vg = $&capacitance_vg

* Evaluate noise at OUTP - OUTN, 1 Hz to 1 GHz. The reset at every bit cancels most of the
* flicker noise below about 30 kHz, which is kept here, so this term errs high.
noise v(outp,outn) vgain dec 20 1 1g
let ota_noise_mv = 1e3*onoise_total
let ota_noise_lsb = onoise_total/($gain_charge*$vref_level*$unit)
print ota_noise_mv ota_noise_lsb
set ota_noise_lsb = $&ota_noise_lsb
setplot previous
wrdata evaluate_noise.txt onoise_spectrum

* Reset noise, VG with the reset switch closed, frozen on the whole VG capacitance as it opens.
* The loop holds back the switch's own noise while it is closed, so kT/C is added for the opening.
* EXC and the plates stay at their evaluate levels, which changes VG's noise little.
alter vreset dc = $avdd_level
alter vreset_bar dc = 0
noise v(vg) vgain dec 20 1 1g
let reset_noise_uv = 1e6*onoise_total
let reset_noise_lsb = onoise_total*$capacitance_vg/($vref_level*$unit)
let ktc_noise_lsb = sqrt(boltz*$die_kelvin*$capacitance_vg)/($vref_level*$unit)
print reset_noise_uv reset_noise_lsb ktc_noise_lsb
set reset_noise_lsb = $&reset_noise_lsb
set ktc_noise_lsb = $&ktc_noise_lsb
setplot previous
wrdata reset_noise.txt onoise_spectrum

* Estimate only, since ngspice has no periodic noise analysis. The three terms add in power.
let code_noise_lsb = sqrt($ota_noise_lsb^2 + $reset_noise_lsb^2 + $ktc_noise_lsb^2)
echo "code_noise_lsb = $&code_noise_lsb LSB rms, an estimate from .noise and kT/C"
rusage time
.endc
.end
