v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=DVDD}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=STB}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUT}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=RDY}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=IREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=IREF}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=AVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=AVDD}
T {diode for the 5 uA sunk by the bias block, short so that the tail keeps 0.4 V at ss_cold} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_D lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=IREF}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_S lab=AVDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=AVDD}
T {tail 5 uA, saturated up to a 1.4 V input at ss_cold} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MI1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_D lab=AP}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=INP}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_S lab=TAIL}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=TAIL}
T {input pair near weak inversion for gm, 40 um2 each for matching; body on the tail} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MI2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_D lab=AN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=INN}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_S lab=TAIL}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=TAIL}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RL1 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l4_P lab=AP}
C {devices/lab_pin.sym} 960 30 0 0 {name=l4_M lab=VSS}
T {resistor loads, about 140 kOhm, hold AP and AN near 0.4 V, so the input pair stays saturated down to a 0.6 V input at ff_hot; gain 3.8 to 5.8} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL2 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5_P lab=AN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l5_M lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CA1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l6_c0 lab=AP}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l6_c1 lab=VSS}
T {165 fF each take the charge that the latch kicks back at its reset, which would pull AP below VSS} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CA2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l7_c0 lab=AN}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l7_c1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP_STB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_D lab=STBN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=STB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_S lab=DVDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=DVDD}
T {strobe inverter} -20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN_STB l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=STBN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=STB}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_D lab=CKN}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=STB}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_S lab=VSS}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=VSS}
T {shifter as in level_shifter; CKN falls fast and fires the latch directly} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11_D lab=CK}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11_G lab=STBN}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11_S lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l12_D lab=CKN}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12_G lab=CK}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12_S lab=AVDD}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12_B lab=AVDD}
T {weak so that a 1.08 V gate on MS1 and MS2 wins at ss_cold} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l13_D lab=CK}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l13_G lab=CKN}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13_S lab=AVDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l13_B lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=CK0 model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l14_c0 lab=CK}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l14_c1 lab=VSS}
T {10 fF hold CK against the gate of MS3 when CKN falls, which drove CK 0.3 V below VSS} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MT l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l15_D lab=LT}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15_G lab=CKN}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15_S lab=AVDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l15_B lab=AVDD}
T {latch tail, on while the strobe is high} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16_D lab=P1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16_G lab=AP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16_S lab=LT}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16_B lab=AVDD}
T {latch inputs 4 um2, their offset divided by the preamplifier gain} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 1 {name=l17_D lab=P2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l17_G lab=AN}
C {devices/lab_pin.sym} 260 370 0 1 {name=l17_S lab=LT}
C {devices/lab_pin.sym} 260 400 0 1 {name=l17_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MC1 l=0.8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l18_D lab=OA}
C {devices/lab_pin.sym} 460 400 0 0 {name=l18_G lab=OB}
C {devices/lab_pin.sym} 500 370 0 1 {name=l18_S lab=P1}
C {devices/lab_pin.sym} 500 400 0 1 {name=l18_B lab=AVDD}
T {regenerative pair} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MC2 l=0.8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l19_D lab=OB}
C {devices/lab_pin.sym} 700 400 0 0 {name=l19_G lab=OA}
C {devices/lab_pin.sym} 740 370 0 1 {name=l19_S lab=P2}
C {devices/lab_pin.sym} 740 400 0 1 {name=l19_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MX1 l=0.9u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l20_D lab=OA}
C {devices/lab_pin.sym} 940 400 0 0 {name=l20_G lab=OB}
C {devices/lab_pin.sym} 980 430 0 1 {name=l20_S lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MX2 l=0.9u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21_D lab=OB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21_G lab=OA}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l21_S lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l21_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l22_D lab=OA}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l22_G lab=CKN}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l22_S lab=VSS}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l22_B lab=VSS}
T {reset to VSS while the strobe is low} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l23_D lab=OB}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l23_G lab=CKN}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l23_S lab=VSS}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l23_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l24_D lab=P1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24_G lab=CKN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l24_S lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l25_D lab=P2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l25_G lab=CKN}
C {devices/lab_pin.sym} 260 630 0 1 {name=l25_S lab=VSS}
C {devices/lab_pin.sym} 260 600 0 1 {name=l25_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MNS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l26_D lab=SN}
C {devices/lab_pin.sym} 460 600 0 0 {name=l26_G lab=OA}
C {devices/lab_pin.sym} 500 630 0 1 {name=l26_S lab=VSS}
C {devices/lab_pin.sym} 500 600 0 1 {name=l26_B lab=VSS}
T {thick gates take OA and OB, strong against the DVDD pull-ups} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MNR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l27_D lab=RN}
C {devices/lab_pin.sym} 700 600 0 0 {name=l27_G lab=OB}
C {devices/lab_pin.sym} 740 630 0 1 {name=l27_S lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l27_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l28_D lab=SN}
C {devices/lab_pin.sym} 940 600 0 0 {name=l28_G lab=RN}
C {devices/lab_pin.sym} 980 570 0 1 {name=l28_S lab=DVDD}
C {devices/lab_pin.sym} 980 600 0 1 {name=l28_B lab=DVDD}
T {cross-coupled pull-ups hold the decision through the reset of the latch} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l29_D lab=RN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l29_G lab=SN}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l29_S lab=DVDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l29_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MP_OUT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l30_D lab=OUT}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l30_G lab=SN}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l30_S lab=DVDD}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l30_B lab=DVDD}
T {OUT high when INP is above INN} 1420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MN_OUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l31_D lab=OUT}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l31_G lab=SN}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l31_S lab=VSS}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l31_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l32_D lab=NRDY}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32_G lab=STB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32_S lab=DVDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32_B lab=DVDD}
T {precharge while the strobe is low} -20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=MDA l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 1 {name=l33_D lab=NRDY}
C {devices/lab_pin.sym} 220 800 0 0 {name=l33_G lab=OA}
C {devices/lab_pin.sym} 260 830 0 1 {name=l33_S lab=VSS}
C {devices/lab_pin.sym} 260 800 0 1 {name=l33_B lab=VSS}
T {narrow, so NRDY only falls once one side has regenerated} 220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MDB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l34_D lab=NRDY}
C {devices/lab_pin.sym} 460 800 0 0 {name=l34_G lab=OB}
C {devices/lab_pin.sym} 500 830 0 1 {name=l34_S lab=VSS}
C {devices/lab_pin.sym} 500 800 0 1 {name=l34_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MP_RDY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 1 {name=l35_D lab=RDY}
C {devices/lab_pin.sym} 700 800 0 0 {name=l35_G lab=NRDY}
C {devices/lab_pin.sym} 740 770 0 1 {name=l35_S lab=DVDD}
C {devices/lab_pin.sym} 740 800 0 1 {name=l35_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MN_RDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l36_D lab=RDY}
C {devices/lab_pin.sym} 940 800 0 0 {name=l36_G lab=NRDY}
C {devices/lab_pin.sym} 980 830 0 1 {name=l36_S lab=VSS}
C {devices/lab_pin.sym} 980 800 0 1 {name=l36_B lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW_TAIL model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l37_c0 lab=TAIL}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l37_c1 lab=VSS}
T {2 fF estimated wire load on every internal net} 1180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 800 0 0 {name=CW_AP model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l38_c0 lab=AP}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l38_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 800 0 0 {name=CW_AN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l39_c0 lab=AN}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l39_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CW_STBN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l40_c0 lab=STBN}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l40_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1000 0 0 {name=CW_CKN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l41_c0 lab=CKN}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l41_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1000 0 0 {name=CW_CK model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l42_c0 lab=CK}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l42_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1000 0 0 {name=CW_LT model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l43_c0 lab=LT}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l43_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1000 0 0 {name=CW_P1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 970 0 0 {name=l44_c0 lab=P1}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l44_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CW_P2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l45_c0 lab=P2}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l45_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1000 0 0 {name=CW_OA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l46_c0 lab=OA}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l46_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1000 0 0 {name=CW_OB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l47_c0 lab=OB}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l47_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW_SN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l48_c0 lab=SN}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l48_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CW_RN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l49_c0 lab=RN}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l49_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=CW_NRDY model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l50_c0 lab=NRDY}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l50_c1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNSH l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l51_D lab=SN}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l51_G lab=RN}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l51_S lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l51_B lab=VSS}
T {weak cross-coupled pull-downs hold the low side of SN and RN while the latch is reset; long, so that MNS and MNR flip them at once} -20 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1400 0 0 {name=MNRH l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l52_D lab=RN}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l52_G lab=SN}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l52_S lab=VSS}
C {devices/lab_pin.sym} 260 1400 0 1 {name=l52_B lab=VSS}
