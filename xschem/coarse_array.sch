v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VG}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=S0}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=S1}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=S2}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=S3}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=S4}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=S5}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=S6}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0_c0 lab=VG}
C {devices/lab_pin.sym} 0 30 0 0 {name=l0_c1 lab=S0}
T {one segment, 116 units} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l1_c0 lab=VG}
C {devices/lab_pin.sym} 240 30 0 0 {name=l1_c1 lab=S1}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l2_c0 lab=VG}
C {devices/lab_pin.sym} 480 30 0 0 {name=l2_c1 lab=S2}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C3[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3_c0 lab=VG}
C {devices/lab_pin.sym} 720 30 0 0 {name=l3_c1 lab=S3}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C4[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l4_c0 lab=VG}
C {devices/lab_pin.sym} 960 30 0 0 {name=l4_c1 lab=S4}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5_c0 lab=VG}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l5_c1 lab=S5}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C6[115:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l6_c0 lab=VG}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l6_c1 lab=S6}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CC0 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l7_c0 lab=VG}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l7_c1 lab=S0}
T {top to bottom plate coupling of the extracted fine unit, 0.3531 fF a unit} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CB0 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l8_c0 lab=S0}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8_c1 lab=VSS}
T {bottom-plate wiring to VSS of the extracted fine unit, 1.337 fF a unit} -20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 200 0 0 {name=CC1 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 0 {name=l9_c0 lab=VG}
C {devices/lab_pin.sym} 240 230 0 0 {name=l9_c1 lab=S1}
C {sg13g2_pr/cap_cpara.sym} 480 200 0 0 {name=CB1 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l10_c0 lab=S1}
C {devices/lab_pin.sym} 480 230 0 0 {name=l10_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 200 0 0 {name=CC2 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l11_c0 lab=VG}
C {devices/lab_pin.sym} 720 230 0 0 {name=l11_c1 lab=S2}
C {sg13g2_pr/cap_cpara.sym} 960 200 0 0 {name=CB2 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l12_c0 lab=S2}
C {devices/lab_pin.sym} 960 230 0 0 {name=l12_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CC3 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13_c0 lab=VG}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l13_c1 lab=S3}
C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CB3 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l14_c0 lab=S3}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l14_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 200 0 0 {name=CC4 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l15_c0 lab=VG}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l15_c1 lab=S4}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CB4 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l16_c0 lab=S4}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=CC5 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=l17_c0 lab=VG}
C {devices/lab_pin.sym} 240 430 0 0 {name=l17_c1 lab=S5}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=CB5 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l18_c0 lab=S5}
C {devices/lab_pin.sym} 480 430 0 0 {name=l18_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=CC6 model=cparasitic C=\{40.96e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l19_c0 lab=VG}
C {devices/lab_pin.sym} 720 430 0 0 {name=l19_c1 lab=S6}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=CB6 model=cparasitic C=\{155.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l20_c0 lab=S6}
C {devices/lab_pin.sym} 960 430 0 0 {name=l20_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CG model=cparasitic C=\{189.1e-15/cap_cpara\} spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l21_c0 lab=VG}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l21_c1 lab=VSS}
T {top-plate wiring to VSS of the extracted fine unit, 0.2329 fF a unit} 1180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CD[39:0] model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l22_c0 lab=VSS}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l22_c1 lab=VSS}
T {dummy ring, both plates on VSS} 1420 440 0 0 0.2 0.2 {}
T {Each load is divided by cap_cpara, which the kit's cparasitic multiplies back in,
because the extracted fine array keeps one wiring value at every corner.} -20 520 0 0 0.2 0.2 {}
