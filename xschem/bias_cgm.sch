v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IOTA}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ICMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=VBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=AVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=AVDD}
T {core} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2 l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_D lab=VBN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=VBP}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_S lab=RS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=AVDD}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R1 w=1u l=24.4u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l2_P lab=AVDD}
C {devices/lab_pin.sym} 480 30 0 0 {name=l2_M lab=RS}
T {sets gm} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MN1 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=VBP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=VBN}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN2 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_D lab=VBN}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=VBN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_S lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_D lab=IOTA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=VBN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_S lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=VSS}
T {out} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MN4 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_D lab=ICMP}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=VBN}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=VSS}
T {out} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MS1 l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_D lab=ST}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=VSS}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_S lab=AVDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=AVDD}
T {start-up} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_D lab=ST}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=VBP}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=ST}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=lw0_c0 lab=VBP}
C {devices/lab_pin.sym} 0 430 0 0 {name=lw0_c1 lab=VSS}
T {2 fF estimated wire load on every internal net} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=lw1_c0 lab=VBN}
C {devices/lab_pin.sym} 240 430 0 0 {name=lw1_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=lw2_c0 lab=RS}
C {devices/lab_pin.sym} 480 430 0 0 {name=lw2_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=lw3_c0 lab=ST}
C {devices/lab_pin.sym} 720 430 0 0 {name=lw3_c1 lab=VSS}
