SAR logic co-simulated through its bridges against an ideal comparator

* supply, clock behind 1 kohm with 5 ns edges, reset release and START held high
vdvdd dvdd 0 1.2
vclk clk_source 0 pulse(0 1.2 0 5n 5n 4.995u 10u)
rclk clk_source clk 1k
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 23u 0 23.005u 1.2)
rrst rst_source rst_n 1k
crst rst_n 0 20f
vstart start_source 0 pwl(0 0 10u 0 10.005u 1.2)
rstart start_source start 1k
cstart start 0 20f

* sensor in fine units, changed once the last decision of the first conversion is taken
vtarget target 0 pwl(0 457.4 132u 457.4 132.2u 123.6)

* SAR logic
aclk_in [keep start rst_n clk] [d_keep d_start d_rst_n d_clk] sar_in
asar [d_keep d_start d_rst_n d_clk] [d_done d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_seg0] sar_logic
asar_out [d_done d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_seg0] [done fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse2 coarse1 coarse0 ft6 ft5 ft4 ft3 ft2 ft1 ft0 seg6 seg5 seg4 seg3 seg2 seg1 seg0] sar_out
.model sar_logic d_cosim simulation="ivlng" sim_args=["./hescap_sar.vvp"]
.model sar_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
.model sar_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

* Keep a trial when it is at most the sensor plus half a unit; the decision settles within
* about 0.1 us behind 1 kohm
btrial trial 0 v = (116*(v(seg0)+v(seg1)+v(seg2)+v(seg3)+v(seg4)+v(seg5)+v(seg6)) + 64*v(ft6) + 32*v(ft5) + 16*v(ft4) + 8*v(ft3) + 4*v(ft2) + 2*v(ft1) + v(ft0))/1.2
bdecide decide 0 v = v(trial) <= v(target) + 0.5 ? 1.2 : 0
rkeep decide keep 1k
ckeep keep 0 50f

.control
set num_threads=1
tran 100n 260u
linearize
wrdata sar_cosim.txt v(clk) v(done) v(trial) v(coarse2) v(coarse1) v(coarse0) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
.endc
.end
