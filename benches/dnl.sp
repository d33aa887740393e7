Fine array mid-scale DNL
.include ../build/xschem/fine_array.spice

* top plate held at the virtual-ground level, bottom plates at VREF
vvg vg 0 {vref}
vb0 b0 0 dc {vref} ac 0
vb1 b1 0 dc {vref} ac 0
vb2 b2 0 dc {vref} ac 0
vb3 b3 0 dc {vref} ac 0
vb4 b4 0 dc {vref} ac 0
vb5 b5 0 dc {vref} ac 0
vb6 b6 0 dc {vref} ac 0
xfine vg b0 b1 b2 b3 b4 b5 b6 0 fine_array

.control
set num_threads=1

* drive each bit line alone and read its charge at the top plate
foreach k 0 1 2 3 4 5 6
  alter vb$k acmag=1
  ac lin 1 1meg 1meg
  let bit_cap = abs(imag(i(vvg)))/(2*pi*1e6)
  set cap$k = "$&bit_cap"
  let c_ff_bit$k = bit_cap*1e15
  print c_ff_bit$k
  alter vb$k acmag=0
end

* unit from the whole array, step from 63 to 64 units
let lower = $cap0 + $cap1 + $cap2 + $cap3 + $cap4 + $cap5
let unit = (lower + $cap6)/127
let c_unit_ff = unit*1e15
let dnl_mid_lsb = ($cap6 - lower)/unit - 1
print c_unit_ff
print dnl_mid_lsb
rusage time
.endc
.end
