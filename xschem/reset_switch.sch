v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ON}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ONB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_D lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=ON}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_S lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSS}
T {two 0.5 um fingers like the dummy M3, about 2.5 kOhm at ss_cold with VG at 1 V} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2 l=0.45u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_D lab=A}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=ONB}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_S lab=B}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=AVDD}
T {off near 1 V, it conducts only while OUTP recovers from the upper rail} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_D lab=B}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=ONB}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_S lab=B}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=VSS}
T {half-size dummy on the VG side, it takes back the channel charge of M1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_D lab=B}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=ON}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_S lab=B}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=AVDD}
T {half-size dummy cancels the gate overlap of M2} 700 40 0 0 0.2 0.2 {}
