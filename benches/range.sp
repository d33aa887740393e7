Hescap array range through the drivers, one trial bit at a time
.include ../spice/pca.sp
.include ../build/xschem/bit_driver.spice
.include ../build/xschem/exc_driver.spice
.include ../build/xschem/fine_array.spice
.include ../build/xschem/coarse_array.spice

* supply and reference, VREF from 100 ohm with the board's 100 pF
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_board 0 {vref}
rref vref_board vref 100
cref vref 0 100p

* VG held at its precharge level by a bench charge amplifier, whose output counts the charge exactly
vvg_level vg_level 0 {vref}
ecount count 0 vg_level vg 1e6
ccount vg count 20p
rcount vg count 1g

* evaluate phase every 1 us, and one trial bit in each window, DVDD logic behind 1 kohm with 5 ns edges
vev ev_source 0 pulse(0 {dvdd} 0.2u 5n 5n 0.5u 1u)
rev ev_source ev 1k
vf0 f0_source 0 pulse(0 {dvdd} 0.05u 5n 5n 0.8u 100u)
rf0 f0_source f0 1k
vf1 f1_source 0 pulse(0 {dvdd} 1.05u 5n 5n 0.8u 100u)
rf1 f1_source f1 1k
vf2 f2_source 0 pulse(0 {dvdd} 2.05u 5n 5n 0.8u 100u)
rf2 f2_source f2 1k
vf3 f3_source 0 pulse(0 {dvdd} 3.05u 5n 5n 0.8u 100u)
rf3 f3_source f3 1k
vf4 f4_source 0 pulse(0 {dvdd} 4.05u 5n 5n 0.8u 100u)
rf4 f4_source f4 1k
vf5 f5_source 0 pulse(0 {dvdd} 5.05u 5n 5n 0.8u 100u)
rf5 f5_source f5 1k
vf6 f6_source 0 pulse(0 {dvdd} 6.05u 5n 5n 0.8u 100u)
rf6 f6_source f6 1k
vs0 s0_source 0 pulse(0 {dvdd} 7.05u 5n 5n 0.8u 100u)
rs0 s0_source s0 1k
vs1 s1_source 0 pulse(0 {dvdd} 8.05u 5n 5n 0.8u 100u)
rs1 s1_source s1 1k
vs2 s2_source 0 pulse(0 {dvdd} 9.05u 5n 5n 0.8u 100u)
rs2 s2_source s2 1k
vs3 s3_source 0 pulse(0 {dvdd} 10.05u 5n 5n 0.8u 100u)
rs3 s3_source s3 1k
vs4 s4_source 0 pulse(0 {dvdd} 11.05u 5n 5n 0.8u 100u)
rs4 s4_source s4 1k
vs5 s5_source 0 pulse(0 {dvdd} 12.05u 5n 5n 0.8u 100u)
rs5 s5_source s5 1k
vs6 s6_source 0 pulse(0 {dvdd} 13.05u 5n 5n 0.8u 100u)
rs6 s6_source s6 1k

* The EXC driver hands the plate drivers their two ordered phases. EXC carries only a light load
* here, because the VREF dip of its full 28 pF would reach VG through the idle plates as the count
* settles.
xexc avdd dvdd 0 vref ev exc release sink_n exc_driver
cexc exc 0 0.5p
xpca avdd 0 vref vg release sink_n f0 f1 f2 f3 f4 f5 f6 s0 s1 s2 s3 s4 s5 s6 pca

.control
set num_threads=1
tran 5n 14u
* Charge drawn from VG while each trial bit's plate sits at VSS. The slow drift of the count, taken
* once the plate and the VREF dip of the EXC edge have settled, is removed so that it does not weigh
* on the small bits.
meas tran before_f0 find v(count) at=0.15u
meas tran settled_f0 find v(count) at=0.35u
meas tran after_f0 find v(count) at=0.65u
let q_f0 = ((after_f0 - before_f0) - (after_f0 - settled_f0)*5/3)*20p
meas tran before_f1 find v(count) at=1.15u
meas tran settled_f1 find v(count) at=1.35u
meas tran after_f1 find v(count) at=1.65u
let q_f1 = ((after_f1 - before_f1) - (after_f1 - settled_f1)*5/3)*20p
meas tran before_f2 find v(count) at=2.15u
meas tran settled_f2 find v(count) at=2.35u
meas tran after_f2 find v(count) at=2.65u
let q_f2 = ((after_f2 - before_f2) - (after_f2 - settled_f2)*5/3)*20p
meas tran before_f3 find v(count) at=3.15u
meas tran settled_f3 find v(count) at=3.35u
meas tran after_f3 find v(count) at=3.65u
let q_f3 = ((after_f3 - before_f3) - (after_f3 - settled_f3)*5/3)*20p
meas tran before_f4 find v(count) at=4.15u
meas tran settled_f4 find v(count) at=4.35u
meas tran after_f4 find v(count) at=4.65u
let q_f4 = ((after_f4 - before_f4) - (after_f4 - settled_f4)*5/3)*20p
meas tran before_f5 find v(count) at=5.15u
meas tran settled_f5 find v(count) at=5.35u
meas tran after_f5 find v(count) at=5.65u
let q_f5 = ((after_f5 - before_f5) - (after_f5 - settled_f5)*5/3)*20p
meas tran before_f6 find v(count) at=6.15u
meas tran settled_f6 find v(count) at=6.35u
meas tran after_f6 find v(count) at=6.65u
let q_f6 = ((after_f6 - before_f6) - (after_f6 - settled_f6)*5/3)*20p
meas tran before_s0 find v(count) at=7.15u
meas tran settled_s0 find v(count) at=7.35u
meas tran after_s0 find v(count) at=7.65u
let q_s0 = ((after_s0 - before_s0) - (after_s0 - settled_s0)*5/3)*20p
meas tran before_s1 find v(count) at=8.15u
meas tran settled_s1 find v(count) at=8.35u
meas tran after_s1 find v(count) at=8.65u
let q_s1 = ((after_s1 - before_s1) - (after_s1 - settled_s1)*5/3)*20p
meas tran before_s2 find v(count) at=9.15u
meas tran settled_s2 find v(count) at=9.35u
meas tran after_s2 find v(count) at=9.65u
let q_s2 = ((after_s2 - before_s2) - (after_s2 - settled_s2)*5/3)*20p
meas tran before_s3 find v(count) at=10.15u
meas tran settled_s3 find v(count) at=10.35u
meas tran after_s3 find v(count) at=10.65u
let q_s3 = ((after_s3 - before_s3) - (after_s3 - settled_s3)*5/3)*20p
meas tran before_s4 find v(count) at=11.15u
meas tran settled_s4 find v(count) at=11.35u
meas tran after_s4 find v(count) at=11.65u
let q_s4 = ((after_s4 - before_s4) - (after_s4 - settled_s4)*5/3)*20p
meas tran before_s5 find v(count) at=12.15u
meas tran settled_s5 find v(count) at=12.35u
meas tran after_s5 find v(count) at=12.65u
let q_s5 = ((after_s5 - before_s5) - (after_s5 - settled_s5)*5/3)*20p
meas tran before_s6 find v(count) at=13.15u
meas tran settled_s6 find v(count) at=13.35u
meas tran after_s6 find v(count) at=13.65u
let q_s6 = ((after_s6 - before_s6) - (after_s6 - settled_s6)*5/3)*20p
wrdata charges.txt q_f0 q_f1 q_f2 q_f3 q_f4 q_f5 q_f6 q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6
.endc
.end
