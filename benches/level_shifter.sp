DVDD to AVDD level shifter delays and static current
.include ../build/xschem/level_shifter.spice

* set the supply crossings
.param dvdd_low=1.08 avdd_high=3.6 dvdd_high=1.32 avdd_low=2.7
* run at the corner supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vin in_src 0 pulse(0 {dvdd} 1u 5n 5n 4.995u 10u)
rin in_src in 1k
xcorner dvdd avdd 0 in out outb level_shifter
cout out 0 50f
coutb outb 0 50f
* run from the lowest DVDD into the highest AVDD
vavdd_up avdd_up 0 {avdd_high}
vdvdd_up dvdd_up 0 {dvdd_low}
vin_up in_src_up 0 pulse(0 {dvdd_low} 1u 5n 5n 4.995u 10u)
rin_up in_src_up in_up 1k
xup dvdd_up avdd_up 0 in_up out_up outb_up level_shifter
cout_up out_up 0 50f
coutb_up outb_up 0 50f
* run from the highest DVDD into the lowest AVDD
vavdd_dn avdd_dn 0 {avdd_low}
vdvdd_dn dvdd_dn 0 {dvdd_high}
vin_dn in_src_dn 0 pulse(0 {dvdd_high} 1u 5n 5n 4.995u 10u)
rin_dn in_src_dn in_dn 1k
xdn dvdd_dn avdd_dn 0 in_dn out_dn outb_dn level_shifter
cout_dn out_dn 0 50f
coutb_dn outb_dn 0 50f
.control
set num_threads=1
save all
echo "level_shifter: one toggle each way at three supply pairs"
tran 5n 11u

* measure delays and currents
let dh = v(dvdd)[0]/2
let ah = v(avdd)[0]/2
meas tran rise_out trig v(in) val={dh} rise=1 targ v(out) val={ah} rise=1
meas tran rise_outb trig v(in) val={dh} rise=1 targ v(outb) val={ah} fall=1
meas tran fall_out trig v(in) val={dh} fall=1 targ v(out) val={ah} fall=1
meas tran fall_outb trig v(in) val={dh} fall=1 targ v(outb) val={ah} rise=1
meas tran iavdd_high avg i(vavdd) from=4u to=6u
meas tran iavdd_low avg i(vavdd) from=9u to=11u
meas tran idvdd_high avg i(vdvdd) from=4u to=6u
meas tran idvdd_low avg i(vdvdd) from=9u to=11u
meas tran iavdd_period avg i(vavdd) from=0.5u to=10.5u
let delay_rise_ns = (rise_out gt rise_outb ? rise_out : rise_outb)*1e9
let delay_fall_ns = (fall_out gt fall_outb ? fall_out : fall_outb)*1e9
let i_static_na = (abs(iavdd_high) + abs(iavdd_low) + abs(idvdd_high) + abs(idvdd_low))*1e9
let i_avdd_na = -iavdd_period*1e9
print delay_rise_ns delay_fall_ns i_static_na i_avdd_na

* measure delays and currents at 1.08 V into 3.6 V
let dh_up = v(dvdd_up)[0]/2
let ah_up = v(avdd_up)[0]/2
meas tran rise_out_up trig v(in_up) val={dh_up} rise=1 targ v(out_up) val={ah_up} rise=1
meas tran rise_outb_up trig v(in_up) val={dh_up} rise=1 targ v(outb_up) val={ah_up} fall=1
meas tran fall_out_up trig v(in_up) val={dh_up} fall=1 targ v(out_up) val={ah_up} fall=1
meas tran fall_outb_up trig v(in_up) val={dh_up} fall=1 targ v(outb_up) val={ah_up} rise=1
meas tran iavdd_high_up avg i(vavdd_up) from=4u to=6u
meas tran iavdd_low_up avg i(vavdd_up) from=9u to=11u
meas tran idvdd_high_up avg i(vdvdd_up) from=4u to=6u
meas tran idvdd_low_up avg i(vdvdd_up) from=9u to=11u
meas tran iavdd_period_up avg i(vavdd_up) from=0.5u to=10.5u
let delay_rise_up_ns = (rise_out_up gt rise_outb_up ? rise_out_up : rise_outb_up)*1e9
let delay_fall_up_ns = (fall_out_up gt fall_outb_up ? fall_out_up : fall_outb_up)*1e9
let i_static_up_na = (abs(iavdd_high_up) + abs(iavdd_low_up) + abs(idvdd_high_up) + abs(idvdd_low_up))*1e9
let i_avdd_up_na = -iavdd_period_up*1e9
print delay_rise_up_ns delay_fall_up_ns i_static_up_na i_avdd_up_na

* measure delays and currents at 1.32 V into 2.7 V
let dh_dn = v(dvdd_dn)[0]/2
let ah_dn = v(avdd_dn)[0]/2
meas tran rise_out_dn trig v(in_dn) val={dh_dn} rise=1 targ v(out_dn) val={ah_dn} rise=1
meas tran rise_outb_dn trig v(in_dn) val={dh_dn} rise=1 targ v(outb_dn) val={ah_dn} fall=1
meas tran fall_out_dn trig v(in_dn) val={dh_dn} fall=1 targ v(out_dn) val={ah_dn} fall=1
meas tran fall_outb_dn trig v(in_dn) val={dh_dn} fall=1 targ v(outb_dn) val={ah_dn} rise=1
meas tran iavdd_high_dn avg i(vavdd_dn) from=4u to=6u
meas tran iavdd_low_dn avg i(vavdd_dn) from=9u to=11u
meas tran idvdd_high_dn avg i(vdvdd_dn) from=4u to=6u
meas tran idvdd_low_dn avg i(vdvdd_dn) from=9u to=11u
meas tran iavdd_period_dn avg i(vavdd_dn) from=0.5u to=10.5u
let delay_rise_dn_ns = (rise_out_dn gt rise_outb_dn ? rise_out_dn : rise_outb_dn)*1e9
let delay_fall_dn_ns = (fall_out_dn gt fall_outb_dn ? fall_out_dn : fall_outb_dn)*1e9
let i_static_dn_na = (abs(iavdd_high_dn) + abs(iavdd_low_dn) + abs(idvdd_high_dn) + abs(idvdd_low_dn))*1e9
let i_avdd_dn_na = -iavdd_period_dn*1e9
print delay_rise_dn_ns delay_fall_dn_ns i_static_dn_na i_avdd_dn_na
rusage time
.endc
.end
