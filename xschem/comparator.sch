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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=IREF}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=AVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=AVDD}
T {diode for the 5 uA sunk by the bias block} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_D lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=IREF}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_S lab=AVDD}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=AVDD}
T {tail 5 uA, 1:1 with MB0} 220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MI1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_D lab=AP}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=INP}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_S lab=TAIL}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=TAIL}
T {input pair 20 um2 each, 4.3 mV of the 3-sigma offset; body on the tail} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MI2 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_D lab=AN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=INN}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_S lab=TAIL}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=ML1 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_D lab=AP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=AP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_S lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=VSS}
T {diode loads long and narrow for a gain of 3, 40 um2 for matching} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=ML2 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_D lab=AN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=AN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_S lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP_STB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_D lab=STBN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=STB}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_S lab=DVDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN_STB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_D lab=STBN}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=STB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_S lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_D lab=CKN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=STB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=VSS}
T {strobe shifter as in level_shifter} -20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=CK}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=STBN}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_D lab=CKN}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=CK}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_S lab=AVDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11_D lab=CK}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11_G lab=CKN}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11_S lab=AVDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MP_CK l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l12_D lab=CKD}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12_G lab=CKN}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12_S lab=AVDD}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN_CK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13_D lab=CKD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l13_G lab=CKN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l13_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MP_CKN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l14_D lab=LCKN}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l14_G lab=CKD}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l14_S lab=AVDD}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l14_B lab=AVDD}
T {drives the latch tail and resets} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MN_CKN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15_D lab=LCKN}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15_G lab=CKD}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l15_S lab=VSS}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l15_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MT l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16_D lab=LT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16_G lab=LCKN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16_S lab=AVDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16_B lab=AVDD}
T {latch tail, on while the strobe is high} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 1 {name=l17_D lab=P1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l17_G lab=AP}
C {devices/lab_pin.sym} 260 370 0 1 {name=l17_S lab=LT}
C {devices/lab_pin.sym} 260 400 0 1 {name=l17_B lab=AVDD}
T {latch inputs 4 um2, their offset divided by the preamplifier gain of 3} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l18_D lab=P2}
C {devices/lab_pin.sym} 460 400 0 0 {name=l18_G lab=AN}
C {devices/lab_pin.sym} 500 370 0 1 {name=l18_S lab=LT}
C {devices/lab_pin.sym} 500 400 0 1 {name=l18_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=MC1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l19_D lab=OA}
C {devices/lab_pin.sym} 700 400 0 0 {name=l19_G lab=OB}
C {devices/lab_pin.sym} 740 370 0 1 {name=l19_S lab=P1}
C {devices/lab_pin.sym} 740 400 0 1 {name=l19_B lab=AVDD}
T {regenerative pair} 700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MC2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l20_D lab=OB}
C {devices/lab_pin.sym} 940 400 0 0 {name=l20_G lab=OA}
C {devices/lab_pin.sym} 980 370 0 1 {name=l20_S lab=P2}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MX1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21_D lab=OA}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21_G lab=OB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l21_S lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l21_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l22_D lab=OB}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l22_G lab=OA}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l22_S lab=VSS}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l22_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l23_D lab=OA}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l23_G lab=LCKN}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l23_S lab=VSS}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l23_B lab=VSS}
T {resets to VSS while the strobe is low} 1660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l24_D lab=OB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24_G lab=LCKN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l24_S lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l25_D lab=P1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l25_G lab=LCKN}
C {devices/lab_pin.sym} 260 630 0 1 {name=l25_S lab=VSS}
C {devices/lab_pin.sym} 260 600 0 1 {name=l25_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l26_D lab=P2}
C {devices/lab_pin.sym} 460 600 0 0 {name=l26_G lab=LCKN}
C {devices/lab_pin.sym} 500 630 0 1 {name=l26_S lab=VSS}
C {devices/lab_pin.sym} 500 600 0 1 {name=l26_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l27_D lab=SN}
C {devices/lab_pin.sym} 700 600 0 0 {name=l27_G lab=STB}
C {devices/lab_pin.sym} 740 570 0 1 {name=l27_S lab=DVDD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l27_B lab=DVDD}
T {precharge while the strobe is low} 700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MNS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l28_D lab=SN}
C {devices/lab_pin.sym} 940 600 0 0 {name=l28_G lab=OA}
C {devices/lab_pin.sym} 980 630 0 1 {name=l28_S lab=SM}
C {devices/lab_pin.sym} 980 600 0 1 {name=l28_B lab=VSS}
T {thick gate takes the AVDD-level latch output, narrow to keep its overlap kick on SN small} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l29_D lab=SM}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l29_G lab=STB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l29_S lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l29_B lab=VSS}
T {foot device below, so that SM is at VSS before the latch fires on either side and no charge is shared into SN} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MP_SET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l30_D lab=SET}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l30_G lab=SN}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l30_S lab=DVDD}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l30_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MN_SET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l31_D lab=SET}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l31_G lab=SN}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l31_S lab=VSS}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l31_B lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CS model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l32_c0 lab=SN}
C {devices/lab_pin.sym} 0 830 0 0 {name=l32_c1 lab=VSS}
T {10 fF holds SN within DVDD against the overlap kick from OA} -20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MKS l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 830 0 1 {name=l33_D lab=SN}
C {devices/lab_pin.sym} 220 800 0 0 {name=l33_G lab=SET}
C {devices/lab_pin.sym} 260 770 0 1 {name=l33_S lab=DVDD}
C {devices/lab_pin.sym} 260 800 0 1 {name=l33_B lab=DVDD}
T {weak keeper for the losing side} 220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 830 0 1 {name=l34_D lab=RN}
C {devices/lab_pin.sym} 460 800 0 0 {name=l34_G lab=STB}
C {devices/lab_pin.sym} 500 770 0 1 {name=l34_S lab=DVDD}
C {devices/lab_pin.sym} 500 800 0 1 {name=l34_B lab=DVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MNR1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l35_D lab=RN}
C {devices/lab_pin.sym} 700 800 0 0 {name=l35_G lab=OB}
C {devices/lab_pin.sym} 740 830 0 1 {name=l35_S lab=RM}
C {devices/lab_pin.sym} 740 800 0 1 {name=l35_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l36_D lab=RM}
C {devices/lab_pin.sym} 940 800 0 0 {name=l36_G lab=STB}
C {devices/lab_pin.sym} 980 830 0 1 {name=l36_S lab=VSS}
C {devices/lab_pin.sym} 980 800 0 1 {name=l36_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP_RESET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l37_D lab=RESET}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l37_G lab=RN}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l37_S lab=DVDD}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l37_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MN_RESET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l38_D lab=RESET}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l38_G lab=RN}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l38_S lab=VSS}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l38_B lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=CR model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l39_c0 lab=RN}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l39_c1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MKR l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l40_D lab=RN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l40_G lab=RESET}
C {devices/lab_pin.sym} 20 970 0 1 {name=l40_S lab=DVDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l40_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MPA_Q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l41_D lab=Q}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l41_G lab=SN}
C {devices/lab_pin.sym} 260 970 0 1 {name=l41_S lab=DVDD}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l41_B lab=DVDD}
T {holds the decision through the next reset} 220 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPB_Q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l42_D lab=Q}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l42_G lab=QB}
C {devices/lab_pin.sym} 500 970 0 1 {name=l42_S lab=DVDD}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l42_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNA_Q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l43_D lab=Q}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l43_G lab=SN}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l43_S lab=Q_x}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l43_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MNB_Q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l44_D lab=Q_x}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l44_G lab=QB}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l44_S lab=VSS}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l44_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPA_QB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l45_D lab=QB}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l45_G lab=RN}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l45_S lab=DVDD}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l45_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPB_QB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l46_D lab=QB}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l46_G lab=Q}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l46_S lab=DVDD}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l46_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MNA_QB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l47_D lab=QB}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l47_G lab=RN}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l47_S lab=QB_x}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l47_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNB_QB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l48_D lab=QB_x}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48_G lab=Q}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l48_S lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l48_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MP_OUT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l49_D lab=OUT}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l49_G lab=QB}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l49_S lab=DVDD}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l49_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MN_OUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l50_D lab=OUT}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l50_G lab=QB}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l50_S lab=VSS}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l50_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MP_QLOAD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l51_D lab=QN}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l51_G lab=Q}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l51_S lab=DVDD}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l51_B lab=DVDD}
T {matches the load of OUT on the other side} 700 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MN_QLOAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l52_D lab=QN}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l52_G lab=Q}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l52_S lab=VSS}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l52_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPA_RDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l53_D lab=READY}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l53_G lab=SN}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l53_S lab=DVDD}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l53_B lab=DVDD}
T {ready once either side has fired} 1180 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPB_RDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l54_D lab=READY}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l54_G lab=RN}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l54_S lab=DVDD}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l54_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNA_RDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l55_D lab=READY}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l55_G lab=SN}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l55_S lab=RDY_x}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l55_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB_RDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l56_D lab=RDY_x}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l56_G lab=RN}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l56_S lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l56_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 0 0 {name=MP_READYN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l57_D lab=READYN}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l57_G lab=READY}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l57_S lab=DVDD}
C {devices/lab_pin.sym} 260 1400 0 1 {name=l57_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1400 0 0 {name=MN_READYN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l58_D lab=READYN}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l58_G lab=READY}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l58_S lab=VSS}
C {devices/lab_pin.sym} 500 1400 0 1 {name=l58_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MP_RDY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l59_D lab=RDY}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l59_G lab=READYN}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l59_S lab=DVDD}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l59_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MN_RDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l60_D lab=RDY}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l60_G lab=READYN}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l60_S lab=VSS}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l60_B lab=VSS}
