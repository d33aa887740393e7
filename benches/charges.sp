Hescap charge of every trial bit through the drivers
.include include/charge_count.sp

* Each trial bit rises in turn, 0.3 us apart from 0.8 us, and its plate falls from VREF to VSS and
* stays there. DVDD logic behind 1 kohm with 100 ps edges, as from the SAR's output bridges.
vf0 f0_source 0 pwl(0 0 0.8u 0 0.8001u {dvdd})
rf0 f0_source f0 1k
vf1 f1_source 0 pwl(0 0 1.1u 0 1.1001u {dvdd})
rf1 f1_source f1 1k
vf2 f2_source 0 pwl(0 0 1.4u 0 1.4001u {dvdd})
rf2 f2_source f2 1k
vf3 f3_source 0 pwl(0 0 1.7u 0 1.7001u {dvdd})
rf3 f3_source f3 1k
vf4 f4_source 0 pwl(0 0 2u 0 2.0001u {dvdd})
rf4 f4_source f4 1k
vf5 f5_source 0 pwl(0 0 2.3u 0 2.3001u {dvdd})
rf5 f5_source f5 1k
vf6 f6_source 0 pwl(0 0 2.6u 0 2.6001u {dvdd})
rf6 f6_source f6 1k
vs0 s0_source 0 pwl(0 0 2.9u 0 2.9001u {dvdd})
rs0 s0_source s0 1k
vs1 s1_source 0 pwl(0 0 3.2u 0 3.2001u {dvdd})
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 3.5u 0 3.5001u {dvdd})
rs2 s2_source s2 1k
vs3 s3_source 0 pwl(0 0 3.8u 0 3.8001u {dvdd})
rs3 s3_source s3 1k
vs4 s4_source 0 pwl(0 0 4.1u 0 4.1001u {dvdd})
rs4 s4_source s4 1k
vs5 s5_source 0 pwl(0 0 4.4u 0 4.4001u {dvdd})
rs5 s5_source s5 1k
vs6 s6_source 0 pwl(0 0 4.7u 0 4.7001u {dvdd})
rs6 s6_source s6 1k

.control
set num_threads=1
tran 5n 5u
* Charge drawn from VG by each trial bit's plate, as in the range bench
meas tran before_f0 find v(delta) at=0.79u
meas tran settled_f0 find v(delta) at=0.92u
meas tran after_f0 find v(delta) at=1.07u
let q_f0 = ((after_f0 - before_f0) - (after_f0 - settled_f0)*28/15)*20p
meas tran before_f1 find v(delta) at=1.09u
meas tran settled_f1 find v(delta) at=1.22u
meas tran after_f1 find v(delta) at=1.37u
let q_f1 = ((after_f1 - before_f1) - (after_f1 - settled_f1)*28/15)*20p
meas tran before_f2 find v(delta) at=1.39u
meas tran settled_f2 find v(delta) at=1.52u
meas tran after_f2 find v(delta) at=1.67u
let q_f2 = ((after_f2 - before_f2) - (after_f2 - settled_f2)*28/15)*20p
meas tran before_f3 find v(delta) at=1.69u
meas tran settled_f3 find v(delta) at=1.82u
meas tran after_f3 find v(delta) at=1.97u
let q_f3 = ((after_f3 - before_f3) - (after_f3 - settled_f3)*28/15)*20p
meas tran before_f4 find v(delta) at=1.99u
meas tran settled_f4 find v(delta) at=2.12u
meas tran after_f4 find v(delta) at=2.27u
let q_f4 = ((after_f4 - before_f4) - (after_f4 - settled_f4)*28/15)*20p
meas tran before_f5 find v(delta) at=2.29u
meas tran settled_f5 find v(delta) at=2.42u
meas tran after_f5 find v(delta) at=2.57u
let q_f5 = ((after_f5 - before_f5) - (after_f5 - settled_f5)*28/15)*20p
meas tran before_f6 find v(delta) at=2.59u
meas tran settled_f6 find v(delta) at=2.72u
meas tran after_f6 find v(delta) at=2.87u
let q_f6 = ((after_f6 - before_f6) - (after_f6 - settled_f6)*28/15)*20p
meas tran before_s0 find v(delta) at=2.89u
meas tran settled_s0 find v(delta) at=3.02u
meas tran after_s0 find v(delta) at=3.17u
let q_s0 = ((after_s0 - before_s0) - (after_s0 - settled_s0)*28/15)*20p
meas tran before_s1 find v(delta) at=3.19u
meas tran settled_s1 find v(delta) at=3.32u
meas tran after_s1 find v(delta) at=3.47u
let q_s1 = ((after_s1 - before_s1) - (after_s1 - settled_s1)*28/15)*20p
meas tran before_s2 find v(delta) at=3.49u
meas tran settled_s2 find v(delta) at=3.62u
meas tran after_s2 find v(delta) at=3.77u
let q_s2 = ((after_s2 - before_s2) - (after_s2 - settled_s2)*28/15)*20p
meas tran before_s3 find v(delta) at=3.79u
meas tran settled_s3 find v(delta) at=3.92u
meas tran after_s3 find v(delta) at=4.07u
let q_s3 = ((after_s3 - before_s3) - (after_s3 - settled_s3)*28/15)*20p
meas tran before_s4 find v(delta) at=4.09u
meas tran settled_s4 find v(delta) at=4.22u
meas tran after_s4 find v(delta) at=4.37u
let q_s4 = ((after_s4 - before_s4) - (after_s4 - settled_s4)*28/15)*20p
meas tran before_s5 find v(delta) at=4.39u
meas tran settled_s5 find v(delta) at=4.52u
meas tran after_s5 find v(delta) at=4.67u
let q_s5 = ((after_s5 - before_s5) - (after_s5 - settled_s5)*28/15)*20p
meas tran before_s6 find v(delta) at=4.69u
meas tran settled_s6 find v(delta) at=4.82u
meas tran after_s6 find v(delta) at=4.97u
let q_s6 = ((after_s6 - before_s6) - (after_s6 - settled_s6)*28/15)*20p
wrdata charges.txt q_f0 q_f1 q_f2 q_f3 q_f4 q_f5 q_f6 q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6
.endc
.end
