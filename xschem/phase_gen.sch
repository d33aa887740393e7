v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=RST_N}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=RDY}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=TRK}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=RS}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=EV}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=STB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_CLKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=DVDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=DVDD}
T {input buffers} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN_CLKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_D lab=CLKB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=CLK}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_S lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP_CLKI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_D lab=CLKI}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=CLKB}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_S lab=DVDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN_CLKI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=CLKI}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=CLKB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP_RSTB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_D lab=RSTB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=RST_N}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_S lab=DVDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN_RSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_D lab=RSTB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=RST_N}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_S lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP_RSTI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_D lab=RSTI}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=RSTB}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_S lab=DVDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN_RSTI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_D lab=RSTI}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=RSTB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_S lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP_RDYN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_D lab=RDYN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=RDY}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_S lab=DVDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN_RDYN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_D lab=RDYN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=RDY}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPA_ARM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_D lab=ARM}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=SETN}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_S lab=DVDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=DVDD}
T {armed by the first CLK high after reset, so that no strobe follows the release of RST_N} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPB_ARM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11_D lab=ARM}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11_G lab=ARMN}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11_S lab=DVDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNA_ARM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12_D lab=ARM}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12_G lab=SETN}
C {devices/lab_pin.sym} 980 230 0 1 {name=l12_S lab=ARM_x}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNB_ARM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13_D lab=ARM_x}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l13_G lab=ARMN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l13_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPA_ARMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l14_D lab=ARMN}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l14_G lab=ARM}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l14_S lab=DVDD}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l14_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPB_ARMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l15_D lab=ARMN}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15_G lab=RSTI}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15_S lab=DVDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l15_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA_ARMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16_D lab=ARMN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16_G lab=ARM}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16_S lab=ARMN_x}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MNB_ARMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l17_D lab=ARMN_x}
C {devices/lab_pin.sym} 220 400 0 0 {name=l17_G lab=RSTI}
C {devices/lab_pin.sym} 260 430 0 1 {name=l17_S lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l17_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPA_STB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l18_D lab=STB_x}
C {devices/lab_pin.sym} 460 400 0 0 {name=l18_G lab=CLKI}
C {devices/lab_pin.sym} 500 370 0 1 {name=l18_S lab=DVDD}
C {devices/lab_pin.sym} 500 400 0 1 {name=l18_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPB_STB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l19_D lab=STBI}
C {devices/lab_pin.sym} 700 400 0 0 {name=l19_G lab=ARMN}
C {devices/lab_pin.sym} 740 370 0 1 {name=l19_S lab=STB_x}
C {devices/lab_pin.sym} 740 400 0 1 {name=l19_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNA_STB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l20_D lab=STBI}
C {devices/lab_pin.sym} 940 400 0 0 {name=l20_G lab=CLKI}
C {devices/lab_pin.sym} 980 430 0 1 {name=l20_S lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNB_STB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21_D lab=STBI}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21_G lab=ARMN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l21_S lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l21_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MP_STBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l22_D lab=STBN}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l22_G lab=STBI}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l22_S lab=DVDD}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l22_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN_STBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l23_D lab=STBN}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l23_G lab=STBI}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l23_S lab=VSS}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l23_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP_STB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l24_D lab=STB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24_G lab=STBN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l24_S lab=DVDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MN_STB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l25_D lab=STB}
C {devices/lab_pin.sym} 220 600 0 0 {name=l25_G lab=STBN}
C {devices/lab_pin.sym} 260 630 0 1 {name=l25_S lab=VSS}
C {devices/lab_pin.sym} 260 600 0 1 {name=l25_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPA_SETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 1 {name=l26_D lab=SETN}
C {devices/lab_pin.sym} 460 600 0 0 {name=l26_G lab=CLKI}
C {devices/lab_pin.sym} 500 570 0 1 {name=l26_S lab=DVDD}
C {devices/lab_pin.sym} 500 600 0 1 {name=l26_B lab=DVDD}
T {evaluate state, set by CLK high and cleared by ready or the fallback} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPB_SETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l27_D lab=SETN}
C {devices/lab_pin.sym} 700 600 0 0 {name=l27_G lab=RSTI}
C {devices/lab_pin.sym} 740 570 0 1 {name=l27_S lab=DVDD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l27_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNA_SETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l28_D lab=SETN}
C {devices/lab_pin.sym} 940 600 0 0 {name=l28_G lab=CLKI}
C {devices/lab_pin.sym} 980 630 0 1 {name=l28_S lab=SETN_x}
C {devices/lab_pin.sym} 980 600 0 1 {name=l28_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNB_SETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l29_D lab=SETN_x}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l29_G lab=RSTI}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l29_S lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l29_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPA_DONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l30_D lab=ENDREQ}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l30_G lab=RDYN}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l30_S lab=DVDD}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l30_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPB_DONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l31_D lab=ENDREQ}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l31_G lab=TON}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l31_S lab=DVDD}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l31_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA_DONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32_D lab=ENDREQ}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32_G lab=RDYN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l32_S lab=DONE_x}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MNB_DONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 1 {name=l33_D lab=DONE_x}
C {devices/lab_pin.sym} 220 800 0 0 {name=l33_G lab=TON}
C {devices/lab_pin.sym} 260 830 0 1 {name=l33_S lab=VSS}
C {devices/lab_pin.sym} 260 800 0 1 {name=l33_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPA_DONEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 830 0 1 {name=l34_D lab=DONEN}
C {devices/lab_pin.sym} 460 800 0 0 {name=l34_G lab=STBI}
C {devices/lab_pin.sym} 500 770 0 1 {name=l34_S lab=DVDD}
C {devices/lab_pin.sym} 500 800 0 1 {name=l34_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPB_DONEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 1 {name=l35_D lab=DONEN}
C {devices/lab_pin.sym} 700 800 0 0 {name=l35_G lab=ENDREQ}
C {devices/lab_pin.sym} 740 770 0 1 {name=l35_S lab=DVDD}
C {devices/lab_pin.sym} 740 800 0 1 {name=l35_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNA_DONEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l36_D lab=DONEN}
C {devices/lab_pin.sym} 940 800 0 0 {name=l36_G lab=STBI}
C {devices/lab_pin.sym} 980 830 0 1 {name=l36_S lab=DONEN_x}
C {devices/lab_pin.sym} 980 800 0 1 {name=l36_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNB_DONEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l37_D lab=DONEN_x}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l37_G lab=ENDREQ}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l37_S lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l37_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPA_ACT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l38_D lab=ACT}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l38_G lab=SETN}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l38_S lab=DVDD}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l38_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MPB_ACT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l39_D lab=ACT}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l39_G lab=ACTN}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l39_S lab=DVDD}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l39_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNA_ACT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l40_D lab=ACT}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l40_G lab=SETN}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l40_S lab=ACT_x}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l40_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=MNB_ACT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 1 {name=l41_D lab=ACT_x}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l41_G lab=ACTN}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l41_S lab=VSS}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l41_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPA_ACTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l42_D lab=ACTN}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l42_G lab=DONEN}
C {devices/lab_pin.sym} 500 970 0 1 {name=l42_S lab=DVDD}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l42_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MPB_ACTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l43_D lab=ACTN}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l43_G lab=RSTI}
C {devices/lab_pin.sym} 740 970 0 1 {name=l43_S lab=DVDD}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l43_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MPC_ACTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l44_D lab=ACTN}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l44_G lab=ACT}
C {devices/lab_pin.sym} 980 970 0 1 {name=l44_S lab=DVDD}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l44_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNA_ACTN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l45_D lab=ACTN}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l45_G lab=DONEN}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l45_S lab=ACTN_x}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l45_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MNB_ACTN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l46_D lab=ACTN_x}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l46_G lab=RSTI}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l46_S lab=ACTN_y}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l46_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MNC_ACTN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l47_D lab=ACTN_y}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l47_G lab=ACT}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l47_S lab=VSS}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l47_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPA_TRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l48_D lab=TRUNN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48_G lab=STBI}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l48_S lab=DVDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l48_B lab=DVDD}
T {stops the ramp as soon as ready ends evaluate, so that the timer inverter sees no slow edge in normal operation} -20 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MPB_TRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l49_D lab=TRUNN}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l49_G lab=ACT}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l49_S lab=DVDD}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l49_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MNA_TRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l50_D lab=TRUNN}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l50_G lab=STBI}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l50_S lab=TRUN_x}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l50_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNB_TRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l51_D lab=TRUN_x}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l51_G lab=ACT}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l51_S lab=VSS}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l51_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MP_TDRV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l52_D lab=TDRV}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l52_G lab=TRUNN}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l52_S lab=DVDD}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l52_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN_TDRV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l53_D lab=TDRV}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l53_G lab=TRUNN}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l53_S lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l53_B lab=VSS}
C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=RT w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=13 m=1}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l54_P lab=TDRV}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l54_M lab=TD}
T {rppd 0.5 um wide, fourteen legs of 115 um for about 820 kOhm} 1420 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l55_c0 lab=TD}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l55_c1 lab=VSS}
T {2 pF, with RT a fallback of 0.76 us at ff_hot and 1.29 us at ss_cold (benches/phase_gen.sp)} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l56_D lab=TD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l56_G lab=TRUNN}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l56_S lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l56_B lab=VSS}
T {empties CT once the timer stops} -20 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 0 0 {name=MP_TON l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l57_D lab=TON}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l57_G lab=TD}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l57_S lab=DVDD}
C {devices/lab_pin.sym} 260 1400 0 1 {name=l57_B lab=DVDD}
T {Plain inverter on the slow ramp, long to limit crowbar current. Unlike a Schmitt trigger it has no regenerative snap to resolve at the end of the ramp.} 220 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MN_TON l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l60_D lab=TON}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l60_G lab=TD}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l60_S lab=VSS}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l60_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=MP_D1DRV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=l63_D lab=D1DRV}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l63_G lab=ACT}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l63_S lab=DVDD}
C {devices/lab_pin.sym} 1700 1400 0 1 {name=l63_B lab=DVDD}
T {about 20 ns from the evaluate state to B} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN_D1DRV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l64_D lab=D1DRV}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l64_G lab=ACT}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l64_S lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l64_B lab=VSS}
C {sg13g2_pr/rppd.sym} 240 1600 0 0 {name=R1 w=0.5e-6 l=112e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 240 1570 0 0 {name=l65_P lab=D1DRV}
C {devices/lab_pin.sym} 240 1630 0 0 {name=l65_M lab=D1}
T {115 kOhm} 220 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1600 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l66_c0 lab=D1}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l66_c1 lab=VSS}
T {0.25 pF} 460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MP_D1OUT l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l67_D lab=B}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l67_G lab=D1}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l67_S lab=DVDD}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l67_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MN_D1OUT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l68_D lab=B}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l68_G lab=D1}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l68_S lab=VSS}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l68_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MP_D2DRV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l69_D lab=D2DRV}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l69_G lab=B}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l69_S lab=DVDD}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l69_B lab=DVDD}
T {non-overlap, 80 ns at ff_hot (benches/phase_gen.sp)} 1180 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MN_D2DRV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l70_D lab=D2DRV}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l70_G lab=B}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l70_S lab=VSS}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l70_B lab=VSS}
C {sg13g2_pr/rppd.sym} 1680 1600 0 0 {name=R2 w=0.5e-6 l=220e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {devices/lab_pin.sym} 1680 1570 0 0 {name=l71_P lab=D2DRV}
C {devices/lab_pin.sym} 1680 1630 0 0 {name=l71_M lab=D2}
T {450 kOhm} 1660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l72_c0 lab=D2}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l72_c1 lab=VSS}
T {0.25 pF} -20 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1800 0 0 {name=MP_D2OUT l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1830 0 1 {name=l73_D lab=C}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l73_G lab=D2}
C {devices/lab_pin.sym} 260 1770 0 1 {name=l73_S lab=DVDD}
C {devices/lab_pin.sym} 260 1800 0 1 {name=l73_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=MN_D2OUT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1770 0 1 {name=l74_D lab=C}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l74_G lab=D2}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l74_S lab=VSS}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l74_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MP_D3DRV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l75_D lab=D3DRV}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l75_G lab=C}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l75_S lab=DVDD}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l75_B lab=DVDD}
T {20 ns so that TRK rises after RS} 700 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MN_D3DRV l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l76_D lab=D3DRV}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l76_G lab=C}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l76_S lab=VSS}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l76_B lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=R3 w=0.5e-6 l=112e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l77_P lab=D3DRV}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l77_M lab=D3}
T {115 kOhm} 1180 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1800 0 0 {name=C3 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1770 0 0 {name=l78_c0 lab=D3}
C {devices/lab_pin.sym} 1440 1830 0 0 {name=l78_c1 lab=VSS}
T {0.25 pF} 1420 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1800 0 0 {name=MP_D3OUT l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l79_D lab=D}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l79_G lab=D3}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l79_S lab=DVDD}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l79_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN_D3OUT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l80_D lab=D}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l80_G lab=D3}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l80_S lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l80_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2000 0 0 {name=MPA_TRK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l81_D lab=TRK_x}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l81_G lab=ACT}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l81_S lab=DVDD}
C {devices/lab_pin.sym} 260 2000 0 1 {name=l81_B lab=DVDD}
T {TRK low from the evaluate state until D falls} 220 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=MPB_TRK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l82_D lab=TRKI}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l82_G lab=D}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l82_S lab=TRK_x}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l82_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MNA_TRK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 1 {name=l83_D lab=TRKI}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l83_G lab=ACT}
C {devices/lab_pin.sym} 740 2030 0 1 {name=l83_S lab=VSS}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l83_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MNB_TRK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l84_D lab=TRKI}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l84_G lab=D}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l84_S lab=VSS}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l84_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MP_TRKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l85_D lab=TRKN}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l85_G lab=TRKI}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l85_S lab=DVDD}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l85_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MN_TRKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l86_D lab=TRKN}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l86_G lab=TRKI}
C {devices/lab_pin.sym} 1460 2030 0 1 {name=l86_S lab=VSS}
C {devices/lab_pin.sym} 1460 2000 0 1 {name=l86_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2000 0 0 {name=MP_TRK l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2030 0 1 {name=l87_D lab=TRK}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l87_G lab=TRKN}
C {devices/lab_pin.sym} 1700 1970 0 1 {name=l87_S lab=DVDD}
C {devices/lab_pin.sym} 1700 2000 0 1 {name=l87_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN_TRK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l88_D lab=TRK}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l88_G lab=TRKN}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l88_S lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l88_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2200 0 0 {name=MPA_RS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2230 0 1 {name=l89_D lab=RS_x}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l89_G lab=B}
C {devices/lab_pin.sym} 260 2170 0 1 {name=l89_S lab=DVDD}
C {devices/lab_pin.sym} 260 2200 0 1 {name=l89_B lab=DVDD}
T {RS low from B rising to C falling} 220 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=MPB_RS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2230 0 1 {name=l90_D lab=RSI}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l90_G lab=C}
C {devices/lab_pin.sym} 500 2170 0 1 {name=l90_S lab=RS_x}
C {devices/lab_pin.sym} 500 2200 0 1 {name=l90_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MNA_RS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2170 0 1 {name=l91_D lab=RSI}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l91_G lab=B}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l91_S lab=VSS}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l91_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MNB_RS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l92_D lab=RSI}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l92_G lab=C}
C {devices/lab_pin.sym} 980 2230 0 1 {name=l92_S lab=VSS}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l92_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MP_RSN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l93_D lab=RSN}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l93_G lab=RSI}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l93_S lab=DVDD}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l93_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=MN_RSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2170 0 1 {name=l94_D lab=RSN}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l94_G lab=RSI}
C {devices/lab_pin.sym} 1460 2230 0 1 {name=l94_S lab=VSS}
C {devices/lab_pin.sym} 1460 2200 0 1 {name=l94_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2200 0 0 {name=MP_RS l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l95_D lab=RS}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l95_G lab=RSN}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l95_S lab=DVDD}
C {devices/lab_pin.sym} 1700 2200 0 1 {name=l95_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN_RS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l96_D lab=RS}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l96_G lab=RSN}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l96_S lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l96_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2400 0 0 {name=MPA_EV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2430 0 1 {name=l97_D lab=EVN}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l97_G lab=ACT}
C {devices/lab_pin.sym} 260 2370 0 1 {name=l97_S lab=DVDD}
C {devices/lab_pin.sym} 260 2400 0 1 {name=l97_B lab=DVDD}
T {EV high from C rising until the evaluate state ends} 220 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2400 0 0 {name=MPB_EV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2430 0 1 {name=l98_D lab=EVN}
C {devices/lab_pin.sym} 460 2400 0 0 {name=l98_G lab=C}
C {devices/lab_pin.sym} 500 2370 0 1 {name=l98_S lab=DVDD}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l98_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MNA_EV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l99_D lab=EVN}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l99_G lab=ACT}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l99_S lab=EV_x}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l99_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MNB_EV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l100_D lab=EV_x}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l100_G lab=C}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l100_S lab=VSS}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l100_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MP_EVI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l101_D lab=EVI}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l101_G lab=EVN}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l101_S lab=DVDD}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l101_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=MN_EVI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l102_D lab=EVI}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l102_G lab=EVN}
C {devices/lab_pin.sym} 1460 2430 0 1 {name=l102_S lab=VSS}
C {devices/lab_pin.sym} 1460 2400 0 1 {name=l102_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2400 0 0 {name=MP_EVN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l103_D lab=EVN2}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l103_G lab=EVI}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l103_S lab=DVDD}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l103_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN_EVN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l104_D lab=EVN2}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l104_G lab=EVI}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l104_S lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l104_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2600 0 0 {name=MP_EV l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2630 0 1 {name=l105_D lab=EV}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l105_G lab=EVN2}
C {devices/lab_pin.sym} 260 2570 0 1 {name=l105_S lab=DVDD}
C {devices/lab_pin.sym} 260 2600 0 1 {name=l105_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2600 0 0 {name=MN_EV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2570 0 1 {name=l106_D lab=EV}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l106_G lab=EVN2}
C {devices/lab_pin.sym} 500 2630 0 1 {name=l106_S lab=VSS}
C {devices/lab_pin.sym} 500 2600 0 1 {name=l106_B lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2600 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l107_c0 lab=CLKB}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l107_c1 lab=VSS}
T {2 fF estimated wire load on every signal net} 700 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2600 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 2570 0 0 {name=l108_c0 lab=CLK}
C {devices/lab_pin.sym} 960 2630 0 0 {name=l108_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l109_c0 lab=CLKI}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l109_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2600 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2570 0 0 {name=l110_c0 lab=RSTB}
C {devices/lab_pin.sym} 1440 2630 0 0 {name=l110_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 2600 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2570 0 0 {name=l111_c0 lab=RST_N}
C {devices/lab_pin.sym} 1680 2630 0 0 {name=l111_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l112_c0 lab=RSTI}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l112_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 2800 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 2770 0 0 {name=l113_c0 lab=RDYN}
C {devices/lab_pin.sym} 240 2830 0 0 {name=l113_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 2800 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 2770 0 0 {name=l114_c0 lab=RDY}
C {devices/lab_pin.sym} 480 2830 0 0 {name=l114_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2800 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 2770 0 0 {name=l115_c0 lab=ARM}
C {devices/lab_pin.sym} 720 2830 0 0 {name=l115_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 2800 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 2770 0 0 {name=l116_c0 lab=SETN}
C {devices/lab_pin.sym} 960 2830 0 0 {name=l116_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2800 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=l117_c0 lab=ARMN}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=l117_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2800 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2770 0 0 {name=l118_c0 lab=ARM_x}
C {devices/lab_pin.sym} 1440 2830 0 0 {name=l118_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 2800 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2770 0 0 {name=l119_c0 lab=ARMN_x}
C {devices/lab_pin.sym} 1680 2830 0 0 {name=l119_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l120_c0 lab=STB_x}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l120_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 3000 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 2970 0 0 {name=l121_c0 lab=STBI}
C {devices/lab_pin.sym} 240 3030 0 0 {name=l121_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 3000 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 2970 0 0 {name=l122_c0 lab=STBN}
C {devices/lab_pin.sym} 480 3030 0 0 {name=l122_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 3000 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 0 {name=l123_c0 lab=STB}
C {devices/lab_pin.sym} 720 3030 0 0 {name=l123_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 3000 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 2970 0 0 {name=l124_c0 lab=SETN_x}
C {devices/lab_pin.sym} 960 3030 0 0 {name=l124_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l125_c0 lab=ENDREQ}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l125_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 3000 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2970 0 0 {name=l126_c0 lab=TON}
C {devices/lab_pin.sym} 1440 3030 0 0 {name=l126_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 3000 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2970 0 0 {name=l127_c0 lab=DONE_x}
C {devices/lab_pin.sym} 1680 3030 0 0 {name=l127_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l128_c0 lab=DONEN}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l128_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 3200 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 3170 0 0 {name=l129_c0 lab=DONEN_x}
C {devices/lab_pin.sym} 240 3230 0 0 {name=l129_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 3200 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 3170 0 0 {name=l130_c0 lab=ACT}
C {devices/lab_pin.sym} 480 3230 0 0 {name=l130_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 3200 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 3170 0 0 {name=l131_c0 lab=ACTN}
C {devices/lab_pin.sym} 720 3230 0 0 {name=l131_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 3200 0 0 {name=CW25 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 3170 0 0 {name=l132_c0 lab=ACT_x}
C {devices/lab_pin.sym} 960 3230 0 0 {name=l132_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3200 0 0 {name=CW26 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=l133_c0 lab=ACTN_x}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=l133_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 3200 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 3170 0 0 {name=l134_c0 lab=ACTN_y}
C {devices/lab_pin.sym} 1440 3230 0 0 {name=l134_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 3200 0 0 {name=CW28 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 3170 0 0 {name=l135_c0 lab=TRUNN}
C {devices/lab_pin.sym} 1680 3230 0 0 {name=l135_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=CW29 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l136_c0 lab=TRUN_x}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l136_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 3400 0 0 {name=CW30 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 3370 0 0 {name=l137_c0 lab=TDRV}
C {devices/lab_pin.sym} 240 3430 0 0 {name=l137_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 3400 0 0 {name=CW31 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 3370 0 0 {name=l138_c0 lab=TD}
C {devices/lab_pin.sym} 480 3430 0 0 {name=l138_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3400 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3370 0 0 {name=l141_c0 lab=D1DRV}
C {devices/lab_pin.sym} 1200 3430 0 0 {name=l141_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 3400 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 3370 0 0 {name=l142_c0 lab=D1}
C {devices/lab_pin.sym} 1440 3430 0 0 {name=l142_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 3400 0 0 {name=CW36 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 3370 0 0 {name=l143_c0 lab=B}
C {devices/lab_pin.sym} 1680 3430 0 0 {name=l143_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW37 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l144_c0 lab=D2DRV}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l144_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 3600 0 0 {name=CW38 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 3570 0 0 {name=l145_c0 lab=D2}
C {devices/lab_pin.sym} 240 3630 0 0 {name=l145_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 3600 0 0 {name=CW39 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 3570 0 0 {name=l146_c0 lab=C}
C {devices/lab_pin.sym} 480 3630 0 0 {name=l146_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 3600 0 0 {name=CW40 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 0 0 {name=l147_c0 lab=D3DRV}
C {devices/lab_pin.sym} 720 3630 0 0 {name=l147_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 3600 0 0 {name=CW41 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 3570 0 0 {name=l148_c0 lab=D3}
C {devices/lab_pin.sym} 960 3630 0 0 {name=l148_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=CW42 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3570 0 0 {name=l149_c0 lab=D}
C {devices/lab_pin.sym} 1200 3630 0 0 {name=l149_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 3600 0 0 {name=CW43 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 3570 0 0 {name=l150_c0 lab=TRK_x}
C {devices/lab_pin.sym} 1440 3630 0 0 {name=l150_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 3600 0 0 {name=CW44 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 3570 0 0 {name=l151_c0 lab=TRKI}
C {devices/lab_pin.sym} 1680 3630 0 0 {name=l151_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3800 0 0 {name=CW45 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3770 0 0 {name=l152_c0 lab=TRKN}
C {devices/lab_pin.sym} 0 3830 0 0 {name=l152_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 3800 0 0 {name=CW46 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 3770 0 0 {name=l153_c0 lab=TRK}
C {devices/lab_pin.sym} 240 3830 0 0 {name=l153_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 3800 0 0 {name=CW47 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 3770 0 0 {name=l154_c0 lab=RS_x}
C {devices/lab_pin.sym} 480 3830 0 0 {name=l154_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 3800 0 0 {name=CW48 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 3770 0 0 {name=l155_c0 lab=RSI}
C {devices/lab_pin.sym} 720 3830 0 0 {name=l155_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 3800 0 0 {name=CW49 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 3770 0 0 {name=l156_c0 lab=RSN}
C {devices/lab_pin.sym} 960 3830 0 0 {name=l156_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3800 0 0 {name=CW50 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3770 0 0 {name=l157_c0 lab=RS}
C {devices/lab_pin.sym} 1200 3830 0 0 {name=l157_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 3800 0 0 {name=CW51 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 3770 0 0 {name=l158_c0 lab=EVN}
C {devices/lab_pin.sym} 1440 3830 0 0 {name=l158_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 3800 0 0 {name=CW52 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 3770 0 0 {name=l159_c0 lab=EV_x}
C {devices/lab_pin.sym} 1680 3830 0 0 {name=l159_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=CW53 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l160_c0 lab=EVI}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l160_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 4000 0 0 {name=CW54 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 3970 0 0 {name=l161_c0 lab=EVN2}
C {devices/lab_pin.sym} 240 4030 0 0 {name=l161_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 4000 0 0 {name=CW55 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 3970 0 0 {name=l162_c0 lab=EV}
C {devices/lab_pin.sym} 480 4030 0 0 {name=l162_c1 lab=VSS}
