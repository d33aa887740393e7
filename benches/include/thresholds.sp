* Hescap decision thresholds under two conditions

.include bench_common.sp

* Trial slots of one clock period each, the first at the first rising CLK edge after RST_N. The
* fine pair and the coarse pair run under the first condition, then the coarse pair and the fine
* pair under the second. The sensor is the lower code of its pair in fine units, so that the pair's
* two residues take opposite signs. It changes 0.2 period after a strobe, while EXC is at VSS, and
* the condition changes in a reset 0.1 period after a strobe.
.param period={1/clock_hz}
.param slot0={t_first} slot1={slot0 + period} slot2={slot1 + period} slot3={slot2 + period}
+ slot4={slot3 + period} slot5={slot4 + period} slot6={slot5 + period} slot7={slot6 + period}
+ t_switch={slot3 + 0.6*period}

* Hold RST_N low while the condition changes, from 0.05 period after the strobe to one precharge
* before the next pair, so that the filter is bypassed and VG is held at its reference. Without the
* reset the first trial after 20 pF of stray decided wrong and VREFF took five periods to follow a
* VREF step.
.param reset_again={slot3 + 0.55*period} reset_again_for={slot4 - first_precharge - reset_again}
.param code0={fine_low} code1={fine_low + 1} code2={coarse_low} code3={coarse_low + 1}
+ code4={coarse_low} code5={coarse_low + 1} code6={fine_low} code7={fine_low + 1}
.csparam slot0={slot0} slot1={slot1} slot2={slot2} slot3={slot3} slot4={slot4} slot5={slot5}
+ slot6={slot6} slot7={slot7} code0={code0} code1={code1} code2={code2} code3={code3}
+ code4={code4} code5={code5} code6={code6} code7={code7} period={period}
+ t_end={slot7 + 0.5*period + 200n}

* trial code to segment and fine bits, as the SAR decodes it
.func fine_bit(code, index) {floor((code - 116*min(floor(code/116), 7))/pow(2, index)) % 2}
.func segment_bit(code, index) {min(floor(code/116), 7) > index ? 1 : 0}

* One trial bit, set 2 ns after the rising CLK edge of each slot and held through the settling
* periods. DVDD logic behind 1 kohm with 100 ps edges, as from the SAR's output bridges. ngspice
* cannot expand a function in the first branch of a ternary, so the bit is chosen by products.
.subckt trial_bit out fine=1 index=0
.param b0={fine*fine_bit(code0, index) + (1 - fine)*segment_bit(code0, index)}
.param b1={fine*fine_bit(code1, index) + (1 - fine)*segment_bit(code1, index)}
.param b2={fine*fine_bit(code2, index) + (1 - fine)*segment_bit(code2, index)}
.param b3={fine*fine_bit(code3, index) + (1 - fine)*segment_bit(code3, index)}
.param b4={fine*fine_bit(code4, index) + (1 - fine)*segment_bit(code4, index)}
.param b5={fine*fine_bit(code5, index) + (1 - fine)*segment_bit(code5, index)}
.param b6={fine*fine_bit(code6, index) + (1 - fine)*segment_bit(code6, index)}
.param b7={fine*fine_bit(code7, index) + (1 - fine)*segment_bit(code7, index)}
vbit source 0 pwl(0 0 {slot0 + 2n} 0 {slot0 + 2.1n} {dvdd*b0}
+ {slot1 + 2n} {dvdd*b0} {slot1 + 2.1n} {dvdd*b1} {slot2 + 2n} {dvdd*b1} {slot2 + 2.1n} {dvdd*b2}
+ {slot3 + 2n} {dvdd*b2} {slot3 + 2.1n} {dvdd*b3} {slot4 + 2n} {dvdd*b3} {slot4 + 2.1n} {dvdd*b4}
+ {slot5 + 2n} {dvdd*b4} {slot5 + 2.1n} {dvdd*b5} {slot6 + 2n} {dvdd*b5} {slot6 + 2.1n} {dvdd*b6}
+ {slot7 + 2n} {dvdd*b6} {slot7 + 2.1n} {dvdd*b7})
rbit source out 1k
.ends trial_bit

* front end with the trial code from the bench in place of the SAR
xfront avdd dvdd 0 vref exc vg clk rst_n keep ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ seg6 seg5 seg4 seg3 seg2 seg1 seg0 hescap_analog
ckeep keep 0 20f

* trial bits
xft0 ft0 trial_bit fine=1 index=0
xft1 ft1 trial_bit fine=1 index=1
xft2 ft2 trial_bit fine=1 index=2
xft3 ft3 trial_bit fine=1 index=3
xft4 ft4 trial_bit fine=1 index=4
xft5 ft5 trial_bit fine=1 index=5
xft6 ft6 trial_bit fine=1 index=6
xseg0 seg0 trial_bit fine=0 index=0
xseg1 seg1 trial_bit fine=0 index=1
xseg2 seg2 trial_bit fine=0 index=2
xseg3 seg3 trial_bit fine=0 index=3
xseg4 seg4 trial_bit fine=0 index=4
xseg5 seg5 trial_bit fine=0 index=5
xseg6 seg6 trial_bit fine=0 index=6

* sensor in fine units of this run, and the strays on each terminal
vunits units 0 pwl(0 {fine_low} {slot1 + 0.7*period} {fine_low} {slot1 + 0.7*period + 0.2u} {coarse_low}
+ {slot5 + 0.7*period} {coarse_low} {slot5 + 0.7*period + 0.2u} {fine_low})
xsensor vg exc units unit_ff bench_capacitor cmax=12p
vstray stray_pf 0 pwl(0 {stray_first} {t_switch} {stray_first} {t_switch + 2u} {stray_second})
xstray_exc exc stray_pf bench_stray
xstray_vg vg stray_pf bench_stray

.control
set num_threads=1
set numdgt=10

save xfront.outp xfront.outn keep units unit_ff condition dvdd
tran 200n $&t_end
rusage time
let residue_wave = v(xfront.outp) - v(xfront.outn)

* Read the residue OUTP - OUTN 2 ns before each strobe and KEEP 100 ns after it. The vectors are
* cleared before each measure, because a failed measure keeps the value of the last one.
let slots = vector(8)
let codes = vector(8)
let slots[0] = const.slot0
let slots[1] = const.slot1
let slots[2] = const.slot2
let slots[3] = const.slot3
let slots[4] = const.slot4
let slots[5] = const.slot5
let slots[6] = const.slot6
let slots[7] = const.slot7
let codes[0] = const.code0
let codes[1] = const.code1
let codes[2] = const.code2
let codes[3] = const.code3
let codes[4] = const.code4
let codes[5] = const.code5
let codes[6] = const.code6
let codes[7] = const.code7
echo slot code units condition unit_ff dvdd residue keep > residues.txt
let slot = 0
while slot < 8
  let at = slots[slot] + 0.5*const.period - 2n
  let after = at + 102n
  let code = codes[slot]
  unlet residue sensor setting unit supply keep_level
  meas tran residue find residue_wave at=$&at
  meas tran sensor find v(units) at=$&at
  meas tran setting find v(condition) at=$&at
  meas tran unit find v(unit_ff) at=$&at
  meas tran supply find v(dvdd) at=$&at
  meas tran keep_level find v(keep) at=$&after
  echo $&slot $&code $&sensor $&setting $&unit $&supply $&residue $&keep_level >> residues.txt
  let slot = slot + 1
end
.endc
