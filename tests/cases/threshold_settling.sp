Hescap decision threshold over the periods after a sensor change and a condition change
.param clock_hz=100k reset_release=2u first_precharge=1u
.param vref_first=1 vref_second=1 stray_first=10 stray_second=10
.param fine_low=938 coarse_low=811 repeats=12

.include ../../benches/include/bench_common.sp

* Trial codes one a period from the first rising CLK edge after RST_N: the fine pair twice, the
* sensor changed to the coarse pair's lower code, the coarse pair twice, the condition changed, and
* then the coarse pair again and again. Every two neighbouring periods give a threshold.
.param period={1/clock_hz}
.param slot4={t_first + 4*period} slot8={t_first + 8*period} t_switch={t_first + 7.6*period}
.csparam t_first={t_first} period={period} fine_low={fine_low} coarse_low={coarse_low}
+ slots={8 + repeats} t_end={t_first + (7.5 + repeats)*period + 200n}

.func fine_bit(code, index) {floor((code - 116*min(floor(code/116), 7))/pow(2, index)) % 2}
.func segment_bit(code, index) {min(floor(code/116), 7) > index ? 1 : 0}

* one trial bit, the alternation after the condition change repeated to the end of the run
.subckt trial_bit out fine=1 index=0
.param f0={fine*fine_bit(fine_low, index) + (1 - fine)*segment_bit(fine_low, index)}
.param f1={fine*fine_bit(fine_low + 1, index) + (1 - fine)*segment_bit(fine_low + 1, index)}
.param c0={fine*fine_bit(coarse_low, index) + (1 - fine)*segment_bit(coarse_low, index)}
.param c1={fine*fine_bit(coarse_low + 1, index) + (1 - fine)*segment_bit(coarse_low + 1, index)}
vbit source 0 pwl(0 0 {t_first + 2n} 0 {t_first + 2.1n} {dvdd*f0}
+ {t_first + period + 2n} {dvdd*f0} {t_first + period + 2.1n} {dvdd*f1}
+ {t_first + 2*period + 2n} {dvdd*f1} {t_first + 2*period + 2.1n} {dvdd*f0}
+ {t_first + 3*period + 2n} {dvdd*f0} {t_first + 3*period + 2.1n} {dvdd*f1}
+ {slot4 + 2n} {dvdd*f1} {slot4 + 2.1n} {dvdd*c0}
+ {slot4 + period + 2n} {dvdd*c0} {slot4 + period + 2.1n} {dvdd*c1}
+ {slot4 + 2*period + 2n} {dvdd*c1} {slot4 + 2*period + 2.1n} {dvdd*c0}
+ {slot4 + 3*period + 2n} {dvdd*c0} {slot4 + 3*period + 2.1n} {dvdd*c1}
+ {slot8 + 2n} {dvdd*c1} {slot8 + 2.1n} {dvdd*c0}
+ {slot8 + period + 2n} {dvdd*c0} {slot8 + period + 2.1n} {dvdd*c1}
+ {slot8 + 2*period + 2n} {dvdd*c1}) r={slot8 + 2n}
rbit source out 1k
.ends trial_bit

* front end with the trial code from the bench in place of the SAR
xfront avdd dvdd 0 vref exc vg clk rst_n keep ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ seg6 seg5 seg4 seg3 seg2 seg1 seg0 hescap_analog
ckeep keep 0 20f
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

* sensor and strays
vunits units 0 pwl(0 {fine_low} {t_first + 3.7*period} {fine_low} {t_first + 3.7*period + 0.2u} {coarse_low})
xsensor vg exc units unit_ff bench_capacitor cmax=12p
vstray stray_pf 0 pwl(0 {stray_first} {t_switch} {stray_first} {t_switch + 3u} {stray_second})
xstray_exc exc stray_pf bench_stray
xstray_vg vg stray_pf bench_stray

.control
set num_threads=1
set numdgt=10

save xfront.outp xfront.outn xfront.vreff keep units unit_ff vref_board stray_pf
tran 200n $&t_end
rusage time
let residue_wave = v(xfront.outp) - v(xfront.outn)

* residue 2 ns before each strobe, VREFF at the same time
echo slot code units vref stray vreff residue > settling.txt
let slot = 0
while slot < const.slots
  let at = const.t_first + (slot + 0.5)*const.period - 2n
  let code = const.fine_low + (slot % 2)
  if slot > 3
    let code = const.coarse_low + (slot % 2)
  end
  unlet residue sensor reference stray vreff_level
  meas tran residue find residue_wave at=$&at
  meas tran sensor find v(units) at=$&at
  meas tran reference find v(vref_board) at=$&at
  meas tran stray find v(stray_pf) at=$&at
  meas tran vreff_level find v(xfront.vreff) at=$&at
  echo $&slot $&code $&sensor $&reference $&stray $&vreff_level $&residue >> settling.txt
  let slot = slot + 1
end
.endc
.end
