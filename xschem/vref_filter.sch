v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VREFF}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VREFC}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TRK}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TRKB}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=PRESET}
C {devices/iopin.sym} -400 320 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=320e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0_P lab=VREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l0_M lab=VREFC}
T {rppd 1 um wide keeps its matching and 1/f noise low; four legs of 320 um, 1280 squares or about 330 kOhm} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l1_c0 lab=VREFC}
C {devices/lab_pin.sym} 240 30 0 0 {name=l1_c1 lab=VSS}
T {2 pF of its own, so that the CMFB refresh settles in 0.7 us and never draws on VREFF} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M1 l=0.5u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_D lab=VREFC}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=TRK}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_S lab=VREFF}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=VSS}
T {hold switch, two minimum-width fingers to keep its charge small, 0.5 um long so that the one-finger dummy M2 takes back its share at every corner} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=VREFF}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=TRKB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VREFF}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
T {one finger as dummy takes back the half of the channel charge that reaches VREFF} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1[3:0] model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l4_c0 lab=VREFF}
C {devices/lab_pin.sym} 960 30 0 0 {name=l4_c1 lab=VSS}
T {four 50 um squares, 15 pF in all, with R1 a 5 us pole at tt} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_D lab=VREF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=PRESET}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_S lab=VREFC}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=VSS}
T {bypass of R1 in preset, so that VREFF, the CMFB reference and VG settle in well under 1 us. NMOS alone, because VREF stays below 1.1 V and an off hv PMOS at the VREF level stops the transient (timestep too small at VREF)} 1180 40 0 0 0.2 0.2 {}
