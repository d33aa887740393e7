v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ON}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=EXC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=ENABLE_B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=ON}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=AVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=AVDD}
T {input NAND with one input tied high, the same delay as the bit_driver gate} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP1B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_D lab=ENABLE_B}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=AVDD}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_S lab=AVDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MN1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_D lab=ENABLE_B}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=ON}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_S lab=STACK_1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=STACK_1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=AVDD}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_D lab=ENABLE}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=ENABLE_B}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_S lab=AVDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_D lab=ENABLE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=ENABLE_B}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_S lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPX1A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_D lab=X_NOR}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_S lab=STACK_X1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=AVDD}
T {each NOR waits for the other gate to fall, so VREF never meets VSS} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPX1B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_D lab=STACK_X1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=ENABLE_B}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_S lab=AVDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNX1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_D lab=X_NOR}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MNX1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=X_NOR}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=ENABLE_B}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MPX2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_D lab=X_MID}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=X_NOR}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_S lab=AVDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MNX2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11_D lab=X_MID}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11_G lab=X_NOR}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11_S lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MPX3 l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l12_D lab=GATE_UP}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12_G lab=X_MID}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12_S lab=AVDD}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNX3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13_D lab=GATE_UP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l13_G lab=X_MID}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l13_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MPY1A l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l14_D lab=Y_NOR}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l14_G lab=GATE_UP}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l14_S lab=STACK_Y1}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l14_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPY1B l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l15_D lab=STACK_Y1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15_G lab=ENABLE}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15_S lab=AVDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l15_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNY1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16_D lab=Y_NOR}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16_G lab=GATE_UP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16_S lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MNY1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l17_D lab=Y_NOR}
C {devices/lab_pin.sym} 220 400 0 0 {name=l17_G lab=ENABLE}
C {devices/lab_pin.sym} 260 430 0 1 {name=l17_S lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l17_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MPY2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l18_D lab=Y_MID}
C {devices/lab_pin.sym} 460 400 0 0 {name=l18_G lab=Y_NOR}
C {devices/lab_pin.sym} 500 370 0 1 {name=l18_S lab=AVDD}
C {devices/lab_pin.sym} 500 400 0 1 {name=l18_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MNY2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l19_D lab=Y_MID}
C {devices/lab_pin.sym} 700 400 0 0 {name=l19_G lab=Y_NOR}
C {devices/lab_pin.sym} 740 430 0 1 {name=l19_S lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l19_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MPY3 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l20_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 940 400 0 0 {name=l20_G lab=Y_MID}
C {devices/lab_pin.sym} 980 370 0 1 {name=l20_S lab=AVDD}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNY3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21_G lab=Y_MID}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l21_S lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l21_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MUP l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l22_D lab=VREF}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l22_G lab=GATE_UP}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l22_S lab=EXC}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l22_B lab=VSS}
T {VREF switch, 50 to 64 Ohm, so EXC crosses 50% within 2 ns into 28 pF} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MDN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l23_D lab=EXC}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l23_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l23_S lab=VSS}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l23_B lab=VSS}
T {VSS switch with full AVDD drive, about 70 Ohm} 1660 440 0 0 0.2 0.2 {}
