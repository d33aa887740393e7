Comparator decision time, kickback, current and offset
.include ../build/xschem/comparator.spice

* apply supplies and the bias sink
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref iref 0 5u

* drive +1 mV then -1 mV at VREF
* The 1 MOhm source and 1 pF let the kickback charge show as a voltage, as on the OTA outputs.
vcm cm 0 {vref}
vp inp_src cm pwl(0 0.5m 12u 0.5m 12.01u -0.5m)
vn cm inn_src pwl(0 0.5m 12u 0.5m 12.01u -0.5m)
voffset inp_drive inp_src 0
rinp inp_drive inp 1meg
rinn inn_src inn 1meg
cinp inp 0 1p
cinn inn 0 1p

* strobe at 100 kHz like DVDD logic
vstb stb_src 0 pulse(0 {dvdd} 5u 5n 5n 4.995u 10u)
rstb stb_src stb 1k

xdut avdd dvdd 0 inp inn stb out rdy iref comparator
cout out 0 10f
crdy rdy 0 10f

.control
set num_threads=1
save v(dvdd) v(xdut.stbn) v(xdut.sn) v(xdut.rn) v(xdut.set) v(xdut.reset) v(xdut.q) v(xdut.qb)
+ v(inp) v(inn) v(inp_src) v(inn_src) v(stb) v(out) v(rdy) vavdd#branch vdvdd#branch
echo "comparator: +1 mV then -1 mV"
tran 5n 20.5u

* measure decision time
let half = v(dvdd)[0]/2
meas tran decision_p trig v(stb) val={half} rise=1 targ v(rdy) val={half} rise=1
meas tran decision_n trig v(stb) val={half} rise=2 targ v(rdy) val={half} rise=2
let decision_ns = (decision_p gt decision_n ? decision_p : decision_n)*1e9

* check both decisions and the hold
meas tran out_p find v(out) at=9.9u
meas tran out_held find v(out) at=14.9u
meas tran out_n find v(out) at=19.9u
let out_ok = (out_p gt half) * (out_held gt half) * (out_n lt half)

* measure kickback
let kick_p = abs(v(inp) - v(inp_src))
let kick_n = abs(v(inn) - v(inn_src))
meas tran kick_p1 max kick_p from=4.9u to=11.9u
meas tran kick_n1 max kick_n from=4.9u to=11.9u
meas tran kick_p2 max kick_p from=14.9u to=20.5u
meas tran kick_n2 max kick_n from=14.9u to=20.5u
let kick = kick_p1
let kick = (kick_n1 gt kick ? kick_n1 : kick)
let kick = (kick_p2 gt kick ? kick_p2 : kick)
let kick = (kick_n2 gt kick ? kick_n2 : kick)
let kickback_mv = kick*1e3
let kick_diff = abs(v(inp) - v(inn) - v(inp_src) + v(inn_src))
meas tran kick_diff1 max kick_diff from=4.9u to=11.9u
meas tran kick_diff2 max kick_diff from=14.9u to=20.5u
let kickback_diff_mv = (kick_diff1 gt kick_diff2 ? kick_diff1 : kick_diff2)*1e3

* find the highest thin-oxide gate
meas tran top_stbn max v(xdut.stbn)
meas tran top_sn max v(xdut.sn)
meas tran top_rn max v(xdut.rn)
meas tran top_set max v(xdut.set)
meas tran top_reset max v(xdut.reset)
meas tran top_q max v(xdut.q)
meas tran top_qb max v(xdut.qb)
let lv_gate = top_stbn
let lv_gate = (top_sn gt lv_gate ? top_sn : lv_gate)
let lv_gate = (top_rn gt lv_gate ? top_rn : lv_gate)
let lv_gate = (top_set gt lv_gate ? top_set : lv_gate)
let lv_gate = (top_reset gt lv_gate ? top_reset : lv_gate)
let lv_gate = (top_q gt lv_gate ? top_q : lv_gate)
let lv_gate = (top_qb gt lv_gate ? top_qb : lv_gate)
let lv_gate_over_dvdd_mv = (lv_gate - 2*half)*1e3

* average supply current
* Average over the second period only, because the operating point leaves the output latch metastable until the first decision.
let isupply = -vavdd#branch - vdvdd#branch
meas tran isupply_avg avg isupply from=10u to=20u
let i_avg_ua = isupply_avg*1e6
meas tran iavdd_avg avg vavdd#branch from=10u to=20u
meas tran idvdd_avg avg vdvdd#branch from=10u to=20u
let i_avdd_ua = -iavdd_avg*1e6
let i_dvdd_ua = -idvdd_avg*1e6
print decision_ns out_ok kickback_mv kickback_diff_mv i_avg_ua i_avdd_ua i_dvdd_ua lv_gate_over_dvdd_mv

* search the offset by bisection
* Each trial is a new transient, so the loop state is kept in the first plot.
echo "comparator: offset search"
let low = -20m
let high = 20m
let step = 0
let trial = 0
while tran1.step lt 11
  let tran1.trial = (tran1.low + tran1.high)/2
  let vtrial = tran1.trial - 1m
  alter voffset dc = vtrial
  tran 5n 5.4u
  meas tran out_trial find v(out) at=5.35u
  if out_trial gt tran1.half
    let tran1.high = tran1.trial
  else
    let tran1.low = tran1.trial
  end
  let tran1.step = tran1.step + 1
end
let offset_mv = -(tran1.low + tran1.high)/2*1e3
print offset_mv
rusage time
.endc
.end
