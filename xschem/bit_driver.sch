v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BIT}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=RELEASE}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=SINK_N}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=PLATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MUP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_D lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=GATE_UP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_S lab=PLATE}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSS}
T {VREF switch, under 720 Ohm into a 1.16 pF segment at ss_cold} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MDN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_D lab=PLATE}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_S lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=VSS}
T {VSS switch, edge matched to EXC} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MNR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_D lab=GATE_UP}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=RELEASE}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_S lab=STACK}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=STACK}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=BIT}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
T {wide, its gate sees only DVDD} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPR l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_D lab=PULL}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=RELEASE}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_S lab=AVDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_D lab=GATE_UP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_S lab=PULL}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=AVDD}
T {VREF switch turns on only once the VSS switch is off} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPK l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_D lab=GATE_UP}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=GATE_DOWN}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_S lab=AVDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=AVDD}
T {weak keeper for an idle bit through evaluate} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPN1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_D lab=NOR_MID}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=GATE_UP}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_S lab=AVDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=AVDD}
T {VSS switch turns on only once the VREF switch is off} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPN2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_D lab=GATE_DOWN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=SINK_N}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_S lab=NOR_MID}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MNN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=GATE_UP}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MNN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_D lab=GATE_DOWN}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=SINK_N}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_S lab=VSS}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 200 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l11_c0 lab=GATE_UP}
C {devices/lab_pin.sym} 720 230 0 0 {name=l11_c1 lab=VSS}
T {estimated wire load} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l12_c0 lab=GATE_DOWN}
C {devices/lab_pin.sym} 960 230 0 0 {name=l12_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13_c0 lab=STACK}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l13_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l14_c0 lab=PULL}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l14_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l15_c0 lab=NOR_MID}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l15_c1 lab=VSS}
