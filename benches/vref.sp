Hescap code against the reference level
.include include/converter.sp
xsensor exc vg 0 bench_sensor cnom={csens} stray={stray}

.param clock_hz=100k clock_delay=0 reset_release=25u start_rise=31u start_fall={31u + 1/clock_hz}
.param vref_scale=1 stray=10p csens=1p

.control
set num_threads=1

* fine unit and sensor temperature factor, from the probe copies
op
ac lin 1 1meg 1meg
let cu = imag(-i(vprobe_vg))/(2*pi*1meg)/127
let sensor_factor = imag(-i(vprobe_sensor_vg))/(2*pi*1meg)/1p
set unit = "$&cu"
set factor = "$&sensor_factor"

* VREF as given
alterparam vref_scale = 1
set k = 0
foreach units 100 470 900
  let nominal = $units * $unit / $factor
  alterparam csens = $&nominal
  reset
  tran 200n 141u
  let last = length(time) - 1
  let point = $units
  let unit_f = $unit
  let csens_f = $units * $unit
  wrdata vref100_{$k}.txt point unit_f csens_f v(dvdd)[last] v(done)[last] v(coarse2)[last] v(coarse1)[last] v(coarse0)[last] v(fine6)[last] v(fine5)[last] v(fine4)[last] v(fine3)[last] v(fine2)[last] v(fine1)[last] v(fine0)[last]
  let k = $k + 1
  set k = "$&k"
end

* VREF 10% low
alterparam vref_scale = 0.9
set k = 0
foreach units 100 470 900
  let nominal = $units * $unit / $factor
  alterparam csens = $&nominal
  reset
  tran 200n 141u
  let last = length(time) - 1
  let point = $units
  let unit_f = $unit
  let csens_f = $units * $unit
  wrdata vref090_{$k}.txt point unit_f csens_f v(dvdd)[last] v(done)[last] v(coarse2)[last] v(coarse1)[last] v(coarse0)[last] v(fine6)[last] v(fine5)[last] v(fine4)[last] v(fine3)[last] v(fine2)[last] v(fine1)[last] v(fine0)[last]
  let k = $k + 1
  set k = "$&k"
end

* VREF 10% high
alterparam vref_scale = 1.1
set k = 0
foreach units 100 470 900
  let nominal = $units * $unit / $factor
  alterparam csens = $&nominal
  reset
  tran 200n 141u
  let last = length(time) - 1
  let point = $units
  let unit_f = $unit
  let csens_f = $units * $unit
  wrdata vref110_{$k}.txt point unit_f csens_f v(dvdd)[last] v(done)[last] v(coarse2)[last] v(coarse1)[last] v(coarse0)[last] v(fine6)[last] v(fine5)[last] v(fine4)[last] v(fine3)[last] v(fine2)[last] v(fine1)[last] v(fine0)[last]
  let k = $k + 1
  set k = "$&k"
end

.endc
.end
