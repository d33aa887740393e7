v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VG}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=B0}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=B3}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=B4}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=B5}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=B6}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0_c0 lab=VG}
C {devices/lab_pin.sym} 0 30 0 0 {name=l0_c1 lab=B0}
T {2.53 um square, about 10.0 fF} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1[1:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l1_c0 lab=VG}
C {devices/lab_pin.sym} 240 30 0 0 {name=l1_c1 lab=B1}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2[3:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l2_c0 lab=VG}
C {devices/lab_pin.sym} 480 30 0 0 {name=l2_c1 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3[7:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3_c0 lab=VG}
C {devices/lab_pin.sym} 720 30 0 0 {name=l3_c1 lab=B3}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4[15:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l4_c0 lab=VG}
C {devices/lab_pin.sym} 960 30 0 0 {name=l4_c1 lab=B4}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5[31:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5_c0 lab=VG}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l5_c1 lab=B5}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C6[63:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l6_c0 lab=VG}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l6_c1 lab=B6}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CD[52:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l22_c0 lab=VSS}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l22_c1 lab=VSS}
T {52 ring dummies and the spare site, both plates on VSS} 1420 440 0 0 0.2 0.2 {}
