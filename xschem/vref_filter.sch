v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VREFF}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=TRK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TRKB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=320e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0_P sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l0_M sig_type=std_logic lab=VFIL}
T {rppd 1 um wide keeps its matching and 1/f noise low; four legs of 320 um, 1280 squares or about 330 kOhm} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_D sig_type=std_logic lab=VFIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_S sig_type=std_logic lab=VREFF}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B sig_type=std_logic lab=VSS}
T {hold switch, small to keep its charge well under 1 fC on 15 pF} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_D sig_type=std_logic lab=VFIL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G sig_type=std_logic lab=TRKB}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_S sig_type=std_logic lab=VREFF}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B sig_type=std_logic lab=AVDD}
T {PMOS half of the gate cancels most of the NMOS charge} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1[3:0] model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3_c0 sig_type=std_logic lab=VREFF}
C {devices/lab_pin.sym} 720 30 0 0 {name=l3_c1 sig_type=std_logic lab=VSS}
T {four 50 um squares, 15 pF in all, with R1 a 5 us pole at tt} 700 40 0 0 0.2 0.2 {}
