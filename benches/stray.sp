Hescap code against the stray on each sensor terminal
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

* no stray
alterparam stray = 0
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
  wrdata stray0_{$k}.txt point unit_f csens_f v(dvdd)[last] v(done)[last] v(coarse2)[last] v(coarse1)[last] v(coarse0)[last] v(fine6)[last] v(fine5)[last] v(fine4)[last] v(fine3)[last] v(fine2)[last] v(fine1)[last] v(fine0)[last]
  let k = $k + 1
  set k = "$&k"
end

* 20 pF on each terminal
alterparam stray = 20p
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
  wrdata stray20_{$k}.txt point unit_f csens_f v(dvdd)[last] v(done)[last] v(coarse2)[last] v(coarse1)[last] v(coarse0)[last] v(fine6)[last] v(fine5)[last] v(fine4)[last] v(fine3)[last] v(fine2)[last] v(fine1)[last] v(fine0)[last]
  let k = $k + 1
  set k = "$&k"
end

.endc
.end
