Hescap array range through the drivers, the fine bits together and the coarse segments in turn
.include include/charge_count.sp

* The fine bits rise together at 0.8 us, then each coarse segment in turn, 0.3 us apart, and each
* plate falls from VREF to VSS and stays there. DVDD logic behind 1 kohm with 100 ps edges, as from the
* SAR's output bridges. The fine full scale needs only the sum of the bits, and eight windows cost
* about half the time points of fourteen.
vfine fine_source 0 pwl(0 0 0.8u 0 0.8001u {dvdd})
rf0 fine_source f0 1k
rf1 fine_source f1 1k
rf2 fine_source f2 1k
rf3 fine_source f3 1k
rf4 fine_source f4 1k
rf5 fine_source f5 1k
rf6 fine_source f6 1k
vs0 s0_source 0 pwl(0 0 1.1u 0 1.1001u {dvdd})
rs0 s0_source s0 1k
vs1 s1_source 0 pwl(0 0 1.4u 0 1.4001u {dvdd})
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 1.7u 0 1.7001u {dvdd})
rs2 s2_source s2 1k
vs3 s3_source 0 pwl(0 0 2u 0 2.0001u {dvdd})
rs3 s3_source s3 1k
vs4 s4_source 0 pwl(0 0 2.3u 0 2.3001u {dvdd})
rs4 s4_source s4 1k
vs5 s5_source 0 pwl(0 0 2.6u 0 2.6001u {dvdd})
rs5 s5_source s5 1k
vs6 s6_source 0 pwl(0 0 2.9u 0 2.9001u {dvdd})
rs6 s6_source s6 1k

.control
set num_threads=1
tran 5n 3.2u
* Charge drawn from VG in each window: the step of the count from 10 ns before its edge to 0.27 us
* after it, less the slow drift of the count taken from 0.12 us to 0.27 us over the whole interval.
meas tran before_fine find v(delta) at=0.79u
meas tran settled_fine find v(delta) at=0.92u
meas tran after_fine find v(delta) at=1.07u
let q_fine = ((after_fine - before_fine) - (after_fine - settled_fine)*28/15)*20p
meas tran before_s0 find v(delta) at=1.09u
meas tran settled_s0 find v(delta) at=1.22u
meas tran after_s0 find v(delta) at=1.37u
let q_s0 = ((after_s0 - before_s0) - (after_s0 - settled_s0)*28/15)*20p
meas tran before_s1 find v(delta) at=1.39u
meas tran settled_s1 find v(delta) at=1.52u
meas tran after_s1 find v(delta) at=1.67u
let q_s1 = ((after_s1 - before_s1) - (after_s1 - settled_s1)*28/15)*20p
meas tran before_s2 find v(delta) at=1.69u
meas tran settled_s2 find v(delta) at=1.82u
meas tran after_s2 find v(delta) at=1.97u
let q_s2 = ((after_s2 - before_s2) - (after_s2 - settled_s2)*28/15)*20p
meas tran before_s3 find v(delta) at=1.99u
meas tran settled_s3 find v(delta) at=2.12u
meas tran after_s3 find v(delta) at=2.27u
let q_s3 = ((after_s3 - before_s3) - (after_s3 - settled_s3)*28/15)*20p
meas tran before_s4 find v(delta) at=2.29u
meas tran settled_s4 find v(delta) at=2.42u
meas tran after_s4 find v(delta) at=2.57u
let q_s4 = ((after_s4 - before_s4) - (after_s4 - settled_s4)*28/15)*20p
meas tran before_s5 find v(delta) at=2.59u
meas tran settled_s5 find v(delta) at=2.72u
meas tran after_s5 find v(delta) at=2.87u
let q_s5 = ((after_s5 - before_s5) - (after_s5 - settled_s5)*28/15)*20p
meas tran before_s6 find v(delta) at=2.89u
meas tran settled_s6 find v(delta) at=3.02u
meas tran after_s6 find v(delta) at=3.17u
let q_s6 = ((after_s6 - before_s6) - (after_s6 - settled_s6)*28/15)*20p
wrdata charges.txt q_fine q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6
.endc
.end
