* Hescap converter

.subckt hescap AVDD DVDD VSS VREF EXC VG CLK RST_N START COARSE2 COARSE1 COARSE0
+ FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 DONE

* analog front end
xanalog AVDD DVDD VSS VREF EXC VG CLK RST_N KEEP FT6 FT5 FT4 FT3 FT2 FT1 FT0
+ SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 hescap_analog

* SAR logic, co-simulated in Icarus
aclk_in [KEEP START RST_N CLK] [d_keep d_start d_rst_n d_clk] sar_in
* d_cosim maps the first node of each list to the top bit of the vector
asar [d_keep d_start d_rst_n d_clk] [d_done d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_seg0] sar_logic
asar_out [d_done d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse2 d_coarse1 d_coarse0 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1 d_ft0 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_seg0] [DONE FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE2 COARSE1 COARSE0 FT6 FT5 FT4 FT3 FT2 FT1 FT0 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0] sar_out

.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/hescap_sar.vvp"]
* One threshold for each input, because an unknown band between two thresholds reaches Icarus as
* 0 to X to 1, which it counts as two clock edges
.model sar_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=50p fall_delay=50p
* The output bridges drive the trial code straight into the plate drivers with 100 ps edges, as
* standard-cell outputs do. Buffer cells here cost 56 MOS, an eighth of a conversion's CPU.
.model sar_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p

.ends hescap
