v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=AVDD}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_IN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=INB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=DVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=DVDD}
T {input inverter on DVDD} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN_IN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_D lab=INB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=IN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_S lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_D lab=XB}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=IN}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=VSS}
T {pull-downs wide: 1.08 V of gate drive at ss_cold must beat the PMOS} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=INB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_D lab=XB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_S lab=AVDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=AVDD}
T {cross-coupled pair narrow and long to lose the fight} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_D lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=XB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_S lab=AVDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP_OUT l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_D lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=XB}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_S lab=AVDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=AVDD}
T {output buffers for 50 fF} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN_OUT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_D lab=OUT}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=XB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_S lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP_OUTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_D lab=OUTB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_S lab=AVDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN_OUTB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=OUTB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=lw0_c0 lab=INB}
C {devices/lab_pin.sym} 0 430 0 0 {name=lw0_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=lw1_c0 lab=X}
C {devices/lab_pin.sym} 240 430 0 0 {name=lw1_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=lw2_c0 lab=XB}
C {devices/lab_pin.sym} 480 430 0 0 {name=lw2_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=lw3_c0 lab=OUT}
C {devices/lab_pin.sym} 720 430 0 0 {name=lw3_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=lw4_c0 lab=OUTB}
C {devices/lab_pin.sym} 960 430 0 0 {name=lw4_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=lw5_c0 lab=IN}
C {devices/lab_pin.sym} 1200 430 0 0 {name=lw5_c1 lab=VSS}
T {2 fF estimated wire load on every signal net} -20 440 0 0 0.2 0.2 {}
