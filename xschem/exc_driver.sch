v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=DVDD}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=EV}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=EXC}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=RELEASE}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=SINK_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_EVB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=EVB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=EV}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=DVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=DVDD}
T {input inverter on DVDD} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN_EVB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_D lab=EVB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=EV}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_S lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_D lab=XB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=EV}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=VSS}
T {pull-downs win at 1.08 V of gate drive} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=EVB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_D lab=XB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_S lab=AVDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=AVDD}
T {Cross-coupled pair, narrow and long. XB always falls before X rises and X falls before XB rises, which orders the two phases.} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_D lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=XB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_S lab=AVDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP_REL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_D lab=RELEASE}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=XB}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_S lab=AVDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=AVDD}
T {drives 14 bit drivers} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN_REL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_D lab=RELEASE}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=XB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_S lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP_SINK l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_D lab=SINK_N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_S lab=AVDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN_SINK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=SINK_N}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MPD1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_D lab=DN_MID}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=RELEASE}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_S lab=AVDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=AVDD}
T {interlocked gates, as in bit_driver} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MPD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11_G lab=GATE_UP}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11_S lab=DN_MID}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MND1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12_G lab=RELEASE}
C {devices/lab_pin.sym} 980 230 0 1 {name=l12_S lab=VSS}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l13_G lab=GATE_UP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l13_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MPU1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l14_D lab=UP_MID}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l14_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l14_S lab=AVDD}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l14_B lab=AVDD}
T {sized so that EXC rises with the plates falling} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPU2 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l15_D lab=GATE_UP}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15_G lab=SINK_N}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15_S lab=UP_MID}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l15_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNU1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16_D lab=GATE_UP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16_S lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MNU2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l17_D lab=GATE_UP}
C {devices/lab_pin.sym} 220 400 0 0 {name=l17_G lab=SINK_N}
C {devices/lab_pin.sym} 260 430 0 1 {name=l17_S lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l17_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MUP l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 1 {name=l18_D lab=VREF}
C {devices/lab_pin.sym} 460 400 0 0 {name=l18_G lab=GATE_UP}
C {devices/lab_pin.sym} 500 430 0 1 {name=l18_S lab=EXC}
C {devices/lab_pin.sym} 500 400 0 1 {name=l18_B lab=VSS}
T {VREF switch, 75 Ohm into 8.4 pF and 20 pF of stray} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MDN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l19_D lab=EXC}
C {devices/lab_pin.sym} 700 400 0 0 {name=l19_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 740 430 0 1 {name=l19_S lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l19_B lab=VSS}
T {VSS switch} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l20_c0 lab=EVB}
C {devices/lab_pin.sym} 960 430 0 0 {name=l20_c1 lab=VSS}
T {estimated wire load} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l21_c0 lab=X}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l21_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l22_c0 lab=XB}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l22_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l23_c0 lab=DN_MID}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l23_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l24_c0 lab=UP_MID}
C {devices/lab_pin.sym} 0 630 0 0 {name=l24_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 600 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l25_c0 lab=GATE_UP}
C {devices/lab_pin.sym} 240 630 0 0 {name=l25_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 600 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l26_c0 lab=GATE_DOWN}
C {devices/lab_pin.sym} 480 630 0 0 {name=l26_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l27_c0 lab=RELEASE}
C {devices/lab_pin.sym} 720 630 0 0 {name=l27_c1 lab=VSS}
T {line along the array} 700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l28_c0 lab=SINK_N}
C {devices/lab_pin.sym} 960 630 0 0 {name=l28_c1 lab=VSS}
