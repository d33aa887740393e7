Phase generator timing, fallback and DVDD current
.include ../build/xschem/phase_gen.spice
.include ../build/xschem/level_shifter.spice
.include ../build/xschem/exc_driver.spice
.include ../build/xschem/bit_driver.spice

* apply supplies, loads on their own DVDD
vdvdd dvdd 0 {dvdd}
vdvdd_load dvdd_load 0 {dvdd}
vavdd avdd 0 {vdd}
vavdd_load avdd_load 0 {vdd}
vsrc vsrc 0 {vref}
rsrc vsrc vref 100
cboard vref 0 100p

* drive CLK at 100 kHz and release RST_N
vclk clk_src 0 pulse(0 {dvdd} 10u 5n 5n 4.995u 10u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 3u 0 3.005u {dvdd})
rrst rst_src rst_n 1k

* answer the first strobe after 150 ns, never the second
vrdy rdy_src 0 pwl(0 0 15.15u 0 15.155u {dvdd} 20.01u {dvdd} 20.015u 0)
rrdy rdy_src rdy 1k

xdut dvdd 0 clk rst_n rdy trk rs ev stb phase_gen

* load each phase as in the front end, EV with the EXC driver and one segment driver
xtrk dvdd_load avdd_load 0 trk trk_hv trkb_hv level_shifter
xrs dvdd_load avdd_load 0 rs rs_hv rsb_hv level_shifter
xstb dvdd_load avdd_load 0 stb stb_hv stbb_hv level_shifter
xexc avdd_load dvdd_load 0 vref ev exc release sink_n exc_driver
cexc exc 0 28p
xseg avdd_load 0 vref dvdd_load release sink_n plate bit_driver
cplate plate 0 1.16p

* Give the plate a DC path. With only its closed switch to VREF at zero current, the operating
* point failed at ss_cold.
rplate plate 0 1g

.control
set num_threads=1
save v(dvdd) v(avdd) v(vsrc) v(clk) v(rst_n) v(rdy) v(trk) v(rs) v(ev) v(stb) v(trk_hv) v(rs_hv) v(exc) v(plate) vdvdd#branch
echo "phase_gen: reset, one period ended by ready, one by the fallback"
tran 5n 28u
let half = v(dvdd)[0]/2

* check the state in reset
meas tran trk_reset find v(trk) at=2.5u
meas tran rs_reset find v(rs) at=2.5u
meas tran ev_reset find v(ev) at=2.5u
meas tran stb_reset find v(stb) at=2.5u
let reset_ok = (trk_reset gt half) * (rs_reset gt half) * (ev_reset lt half) * (stb_reset lt half)

* time the start of evaluate
meas tran clk_trk trig v(clk) val={half} rise=1 targ v(trk) val={half} fall=1
meas tran trk_rs trig v(trk) val={half} fall=1 targ v(rs) val={half} fall=1
meas tran rs_ev trig v(rs) val={half} fall=1 targ v(ev) val={half} rise=1
let t_clk_trk_ns = clk_trk*1e9
let t_trk_rs_ns = trk_rs*1e9
let t_rs_ev_ns = rs_ev*1e9

* time the hold switch, the reset switch and the EXC and plate edges at AVDD level
let ahalf = v(avdd)[0]/2
let rhalf = v(vsrc)[0]/2
meas tran hold_reset trig v(trk_hv) val={ahalf} fall=1 targ v(rs_hv) val={ahalf} fall=1
meas tran reset_exc trig v(rs_hv) val={ahalf} fall=1 targ v(exc) val={rhalf} rise=1
meas tran reset_plate trig v(rs_hv) val={ahalf} fall=1 targ v(plate) val={rhalf} fall=1
meas tran clk_exc trig v(clk) val={half} rise=1 targ v(exc) val={rhalf} rise=1
let t_hold_reset_ns = hold_reset*1e9
let t_reset_exc_ns = reset_exc*1e9
let t_reset_plate_ns = reset_plate*1e9
let t_clk_exc_ns = clk_exc*1e9

* time the strobe and the end from ready
meas tran clk_stb trig v(clk) val={half} fall=1 targ v(stb) val={half} rise=1
meas tran rdy_ev trig v(rdy) val={half} rise=1 targ v(ev) val={half} fall=1
meas tran ev_rs trig v(ev) val={half} fall=1 targ v(rs) val={half} rise=1
meas tran rs_trk trig v(rs) val={half} rise=1 targ v(trk) val={half} rise=1
meas tran clk_stb_fall trig v(clk) val={half} rise=2 targ v(stb) val={half} fall=1
let t_clk_stb_ns = clk_stb*1e9
let t_rdy_ev_ns = rdy_ev*1e9
let t_ev_rs_ns = ev_rs*1e9
let t_rs_trk_ns = rs_trk*1e9
let t_stb_fall_ns = clk_stb_fall*1e9

* time the fallback
meas tran fallback trig v(stb) val={half} rise=2 targ v(ev) val={half} fall=2
meas tran ev_rs_fallback trig v(ev) val={half} fall=2 targ v(rs) val={half} rise=2
let t_fallback_ns = fallback*1e9
let t_ev_rs_fallback_ns = ev_rs_fallback*1e9

* average DVDD current
meas tran idvdd_avg avg vdvdd#branch from=10u to=20u
let i_dvdd_ua = -idvdd_avg*1e6

print reset_ok t_clk_trk_ns t_trk_rs_ns t_rs_ev_ns t_clk_stb_ns t_rdy_ev_ns t_ev_rs_ns t_rs_trk_ns t_stb_fall_ns
print t_hold_reset_ns t_reset_exc_ns t_reset_plate_ns t_clk_exc_ns
print t_fallback_ns t_ev_rs_fallback_ns i_dvdd_ua
rusage time
.endc
.end
