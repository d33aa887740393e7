v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=IREF}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=PH}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=PHB}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=PRESET}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=PRESETB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_D lab=FOLDN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_S lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=TAIL}
T {PMOS pair in its own well, wide for gm/Id and 5 mV offset at 3 sigma} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1_D lab=FOLDP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_G lab=INN}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1_S lab=TAIL}
C {devices/lab_pin.sym} 260 0 0 1 {name=l1_B lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M0 l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l2_D lab=TAIL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2_G lab=IREF}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l2_S lab=AVDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l2_B lab=AVDD}
T {tail 40 uA, 16 fingers of the reference} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=4u w=25u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3_D lab=FOLDN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l3_G lab=VCTRL}
C {devices/lab_pin.sym} 740 30 0 1 {name=l3_S lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l3_B lab=VSS}
T {sinks take the CMFB control whole} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=4u w=25u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l4_D lab=FOLDP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l4_G lab=VCTRL}
C {devices/lab_pin.sym} 980 30 0 1 {name=l4_S lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l4_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l5_D lab=OUTN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l5_G lab=VBNC}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l5_S lab=FOLDN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l5_B lab=VSS}
T {NMOS cascode} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l6_D lab=OUTP}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6_G lab=VBNC}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l6_S lab=FOLDP}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l6_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l7_D lab=OUTN}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l7_G lab=VBPC}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l7_S lab=SRCN}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l7_B lab=AVDD}
T {PMOS cascode} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8_D lab=OUTP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8_G lab=VBPC}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8_S lab=SRCP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=M9 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l9_D lab=SRCN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l9_G lab=IREF}
C {devices/lab_pin.sym} 260 170 0 1 {name=l9_S lab=AVDD}
C {devices/lab_pin.sym} 260 200 0 1 {name=l9_B lab=AVDD}
T {top sources} 220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=M10 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l10_D lab=SRCP}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10_G lab=IREF}
C {devices/lab_pin.sym} 500 170 0 1 {name=l10_S lab=AVDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MB1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11_D lab=IREF}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11_G lab=IREF}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11_S lab=AVDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11_B lab=AVDD}
T {reference diode} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MR0 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l12_D lab=TAILR}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12_G lab=IREF}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12_S lab=AVDD}
C {devices/lab_pin.sym} 980 200 0 1 {name=l12_B lab=AVDD}
T {replica of one half at 1/8: one finger of M0} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MR1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l13_D lab=FOLDR}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l13_G lab=VCM}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13_S lab=TAILR}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l13_B lab=TAILR}
T {two fingers of M1, gate on the CMFB reference} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MR9 l=2u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l14_D lab=SRCR}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l14_G lab=IREF}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l14_S lab=AVDD}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l14_B lab=AVDD}
T {M9 over 8} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MR7 l=1u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l15_D lab=VBN}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l15_G lab=VBPC}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15_S lab=SRCR}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l15_B lab=AVDD}
T {M7 over 8} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MR5 l=1u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16_D lab=VBN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16_G lab=VBNC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l16_S lab=FOLDR}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16_B lab=VSS}
T {M5 over 8} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=MR3 l=4u w=3.125u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l17_D lab=FOLDR}
C {devices/lab_pin.sym} 220 400 0 0 {name=l17_G lab=VBN}
C {devices/lab_pin.sym} 260 430 0 1 {name=l17_S lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l17_B lab=VSS}
T {M3 over 8; its gate on the replica output sets VBN} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 430 0 1 {name=l18_D lab=VBNC}
C {devices/lab_pin.sym} 460 400 0 0 {name=l18_G lab=IREF}
C {devices/lab_pin.sym} 500 370 0 1 {name=l18_S lab=AVDD}
C {devices/lab_pin.sym} 500 400 0 1 {name=l18_B lab=AVDD}
T {cascode bias} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=MB6 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l19_D lab=VBNC}
C {devices/lab_pin.sym} 700 400 0 0 {name=l19_G lab=VBNC}
C {devices/lab_pin.sym} 740 430 0 1 {name=l19_S lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l19_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MB7 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 1 {name=l20_D lab=VBPC}
C {devices/lab_pin.sym} 940 400 0 0 {name=l20_G lab=VBNC}
C {devices/lab_pin.sym} 980 430 0 1 {name=l20_S lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l20_B lab=VSS}
T {copy of MB6, 1 uA into MB8; taken from VBNC, not VBN, because VBN depends on VBPC through the replica and the loop can start in a low state} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MB8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l21_D lab=VBPC}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21_G lab=VBPC}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l21_S lab=AVDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l21_B lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=CS1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l22_c0 lab=OUTP}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l22_c1 lab=VCTRL}
T {sense} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=CS2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l23_c0 lab=OUTN}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l23_c1 lab=VCTRL}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CR1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l24_c0 lab=RAP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l24_c1 lab=RBP}
T {refresh, four times CS: the charge that the switches leave on it moves the output common mode a quarter as far, and it is off the outputs in evaluate} -20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CR2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l25_c0 lab=RAN}
C {devices/lab_pin.sym} 240 630 0 0 {name=l25_c1 lab=RBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MS1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l26_D lab=RAP}
C {devices/lab_pin.sym} 460 600 0 0 {name=l26_G lab=PHO}
C {devices/lab_pin.sym} 500 630 0 1 {name=l26_S lab=OUTP}
C {devices/lab_pin.sym} 500 600 0 1 {name=l26_B lab=VSS}
T {refresh, output side on PHO; charge left on RA returns to a driven node} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=MS1P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l27_D lab=RAP}
C {devices/lab_pin.sym} 700 600 0 0 {name=l27_G lab=PHOB}
C {devices/lab_pin.sym} 740 570 0 1 {name=l27_S lab=OUTP}
C {devices/lab_pin.sym} 740 600 0 1 {name=l27_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MS2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l28_D lab=RAN}
C {devices/lab_pin.sym} 940 600 0 0 {name=l28_G lab=PHO}
C {devices/lab_pin.sym} 980 630 0 1 {name=l28_S lab=OUTN}
C {devices/lab_pin.sym} 980 600 0 1 {name=l28_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MS2P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l29_D lab=RAN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l29_G lab=PHOB}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l29_S lab=OUTN}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l29_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=MS5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l30_D lab=RAP}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l30_G lab=PHE}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l30_S lab=VCM}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l30_B lab=VSS}
T {sample from the reference node on PHE, never from the held VREFF} 1420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MS5P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l31_D lab=RAP}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l31_G lab=PHEB}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l31_S lab=VCM}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l31_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MS6N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l32_D lab=RAN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32_G lab=PHE}
C {devices/lab_pin.sym} 20 830 0 1 {name=l32_S lab=VCM}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=MS6P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 830 0 1 {name=l33_D lab=RAN}
C {devices/lab_pin.sym} 220 800 0 0 {name=l33_G lab=PHEB}
C {devices/lab_pin.sym} 260 770 0 1 {name=l33_S lab=VCM}
C {devices/lab_pin.sym} 260 800 0 1 {name=l33_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MS3 l=0.45u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l34_D lab=RBP}
C {devices/lab_pin.sym} 460 800 0 0 {name=l34_G lab=PHC}
C {devices/lab_pin.sym} 500 830 0 1 {name=l34_S lab=VCTRL}
C {devices/lab_pin.sym} 500 800 0 1 {name=l34_B lab=VSS}
T {control side NMOS near 0.9 V, two minimum fingers on PHC; it opens while RA still sits on the output, so its charge splits about evenly} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MD3 l=0.45u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l35_D lab=VCTRL}
C {devices/lab_pin.sym} 700 800 0 0 {name=l35_G lab=PHCB}
C {devices/lab_pin.sym} 740 830 0 1 {name=l35_S lab=VCTRL}
C {devices/lab_pin.sym} 740 800 0 1 {name=l35_B lab=VSS}
T {dummy of MS3 on PHCB, a little over half its area for the share that reaches VCTRL, set by simulation at the three corners and with the level shifter driving PH} 700 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MS4 l=0.45u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l36_D lab=RBN}
C {devices/lab_pin.sym} 940 800 0 0 {name=l36_G lab=PHC}
C {devices/lab_pin.sym} 980 830 0 1 {name=l36_S lab=VCTRL}
C {devices/lab_pin.sym} 980 800 0 1 {name=l36_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MD4 l=0.45u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l37_D lab=VCTRL}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l37_G lab=PHCB}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l37_S lab=VCTRL}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l37_B lab=VSS}
T {dummy of MS4} 1180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=MS7 l=0.45u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l38_D lab=RBP}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l38_G lab=PHE}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l38_S lab=VBN}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l38_B lab=VSS}
T {as MS3 on PHE with no dummy: the charge that it leaves on RB as it opens returns the share of the MS3 channel that the dummy does not} 1420 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MS8 l=0.45u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l39_D lab=RBN}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l39_G lab=PHE}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l39_S lab=VBN}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l39_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MP2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l40_D lab=OUTN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l40_G lab=PRESET}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l40_S lab=VCM}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l40_B lab=VSS}
T {preset OUTN alone with the OTA running; OUTP stays in its own loop through VG, so that nothing fights the OTA} -20 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=MP2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l41_D lab=OUTN}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l41_G lab=PRESETB}
C {devices/lab_pin.sym} 260 970 0 1 {name=l41_S lab=VCM}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l41_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=MP3 l=0.5u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=l42_D lab=VCTRL}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l42_G lab=PRESET}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l42_S lab=VBN}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l42_B lab=VSS}
T {VCTRL onto VBN in preset, two minimum-width fingers 0.5 um long} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=MD9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 1 {name=l43_D lab=VCTRL}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l43_G lab=PRESETB}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l43_S lab=VCTRL}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l43_B lab=VSS}
T {dummy of MP3} 700 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l44_c0 lab=TAIL}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l44_c1 lab=VSS}
T {2 fF estimated wire load on every internal net} -20 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l45_c0 lab=FOLDN}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l45_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l46_c0 lab=FOLDP}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l46_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l47_c0 lab=SRCN}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l47_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l48_c0 lab=SRCP}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l48_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l49_c0 lab=VCTRL}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l49_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l50_c0 lab=VBNC}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l50_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l51_c0 lab=VBPC}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l51_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l52_c0 lab=VBN}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l52_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1400 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 1370 0 0 {name=l53_c0 lab=TAILR}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l53_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l54_c0 lab=FOLDR}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l54_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l55_c0 lab=SRCR}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l55_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1400 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 1370 0 0 {name=l56_c0 lab=RAP}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l56_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l57_c0 lab=RBP}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l57_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 1400 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l58_c0 lab=RAN}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l58_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 1400 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 1370 0 0 {name=l59_c0 lab=RBN}
C {devices/lab_pin.sym} 1680 1430 0 0 {name=l59_c1 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MG1P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l60_S lab=AVDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l60_G lab=PH}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l60_D lab=PHN}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l60_B lab=AVDD}
T {local non-overlapping CMFB phases, because PH and PHB from the level shifter overlap by about 0.6 ns; minimum hv inverter, PMOS twice as wide} -20 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1600 0 0 {name=MG1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1570 0 1 {name=l61_D lab=PHN}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l61_G lab=PH}
C {devices/lab_pin.sym} 260 1630 0 1 {name=l61_S lab=VSS}
C {devices/lab_pin.sym} 260 1600 0 1 {name=l61_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1600 0 0 {name=MG2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l62_S lab=AVDD}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l62_G lab=PHN}
C {devices/lab_pin.sym} 500 1630 0 1 {name=l62_D lab=PC0M}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l62_B lab=AVDD}
T {PC0 high only while PH is high and PHB low, so that the sequence starts at the first edge into evaluate and ends at the last out of it; series PMOS doubled} 460 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1600 0 0 {name=MG3P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l63_S lab=PC0M}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l63_G lab=PHB}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l63_D lab=PC0}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l63_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MG2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l64_D lab=PC0}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l64_G lab=PHN}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l64_S lab=VSS}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l64_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MG3N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l65_D lab=PC0}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l65_G lab=PHB}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l65_S lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l65_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1600 0 0 {name=MG4P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l66_S lab=AVDD}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l66_G lab=PC0}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l66_D lab=PC0D}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l66_B lab=AVDD}
T {delay stage of about 1 ns; the NMOS twice as long as the PMOS, so that both edges take about as long} 1420 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MG4N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l67_D lab=PC0D}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l67_G lab=PC0}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l67_S lab=VSS}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l67_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MG5P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l68_S lab=AVDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l68_G lab=PC0D}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l68_D lab=PHO}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l68_B lab=AVDD}
T {restores the edge; PHO drives the output side of the refresh} -20 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1800 0 0 {name=MG5N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1770 0 1 {name=l69_D lab=PHO}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l69_G lab=PC0D}
C {devices/lab_pin.sym} 260 1830 0 1 {name=l69_S lab=VSS}
C {devices/lab_pin.sym} 260 1800 0 1 {name=l69_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1800 0 0 {name=MG6P l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1770 0 1 {name=l70_S lab=AVDD}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l70_G lab=PHO}
C {devices/lab_pin.sym} 500 1830 0 1 {name=l70_D lab=PHOD}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l70_B lab=AVDD}
T {second delay stage, as MG4} 460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=MG6N l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l71_D lab=PHOD}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l71_G lab=PHO}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l71_S lab=VSS}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l71_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1800 0 0 {name=MG7P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l72_S lab=AVDD}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l72_G lab=PHOD}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l72_D lab=PC2}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l72_B lab=AVDD}
T {as MG5} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MG7N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l73_D lab=PC2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l73_G lab=PHOD}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l73_S lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l73_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1800 0 0 {name=MG8P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l74_S lab=AVDD}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l74_G lab=PHO}
C {devices/lab_pin.sym} 1460 1830 0 1 {name=l74_D lab=PHOB}
C {devices/lab_pin.sym} 1460 1800 0 1 {name=l74_B lab=AVDD}
T {PHOB for the PMOS of the output side} 1420 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1800 0 0 {name=MG8N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l75_D lab=PHOB}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l75_G lab=PHO}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l75_S lab=VSS}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l75_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MG9P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l76_S lab=AVDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l76_G lab=PC0}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l76_D lab=PHCB}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l76_B lab=AVDD}
T {PHC = PC0 and PC2: the control side opens first and closes last; series NMOS doubled} -20 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2000 0 0 {name=MG10P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l77_S lab=AVDD}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l77_G lab=PC2}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l77_D lab=PHCB}
C {devices/lab_pin.sym} 260 2000 0 1 {name=l77_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2000 0 0 {name=MG9N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1970 0 1 {name=l78_D lab=PHCB}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l78_G lab=PC0}
C {devices/lab_pin.sym} 500 2030 0 1 {name=l78_S lab=PHCM}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l78_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2000 0 0 {name=MG10N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 1 {name=l79_D lab=PHCM}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l79_G lab=PC2}
C {devices/lab_pin.sym} 740 2030 0 1 {name=l79_S lab=VSS}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l79_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2000 0 0 {name=MG11P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l80_S lab=AVDD}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l80_G lab=PHCB}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l80_D lab=PHC}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l80_B lab=AVDD}
T {PHC inverter, minimum} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MG11N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l81_D lab=PHC}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l81_G lab=PHCB}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l81_S lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l81_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2000 0 0 {name=MG12P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 1970 0 1 {name=l82_S lab=AVDD}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l82_G lab=PC0}
C {devices/lab_pin.sym} 1460 2030 0 1 {name=l82_D lab=PHEM}
C {devices/lab_pin.sym} 1460 2000 0 1 {name=l82_B lab=AVDD}
T {PHE = neither PC0 nor PC2: evaluate side closes after PHO has opened and opens before PHO closes; series PMOS doubled} 1420 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=MG13P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1970 0 1 {name=l83_S lab=PHEM}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l83_G lab=PC2}
C {devices/lab_pin.sym} 1700 2030 0 1 {name=l83_D lab=PHE}
C {devices/lab_pin.sym} 1700 2000 0 1 {name=l83_B lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MG12N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l84_D lab=PHE}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l84_G lab=PC0}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l84_S lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l84_B lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2200 0 0 {name=MG13N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 2170 0 1 {name=l85_D lab=PHE}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l85_G lab=PC2}
C {devices/lab_pin.sym} 260 2230 0 1 {name=l85_S lab=VSS}
C {devices/lab_pin.sym} 260 2200 0 1 {name=l85_B lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2200 0 0 {name=MG14P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 2170 0 1 {name=l86_S lab=AVDD}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l86_G lab=PHE}
C {devices/lab_pin.sym} 500 2230 0 1 {name=l86_D lab=PHEB}
C {devices/lab_pin.sym} 500 2200 0 1 {name=l86_B lab=AVDD}
T {PHEB for the PMOS of the evaluate side} 460 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2200 0 0 {name=MG14N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2170 0 1 {name=l87_D lab=PHEB}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l87_G lab=PHE}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l87_S lab=VSS}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l87_B lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l88_c0 lab=PHN}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l88_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 2400 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 2370 0 0 {name=l89_c0 lab=PC0M}
C {devices/lab_pin.sym} 240 2430 0 0 {name=l89_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 2400 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 2370 0 0 {name=l90_c0 lab=PC0}
C {devices/lab_pin.sym} 480 2430 0 0 {name=l90_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l91_c0 lab=PC0D}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l91_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 2400 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 2370 0 0 {name=l92_c0 lab=PHO}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l92_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l93_c0 lab=PHOD}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l93_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 2400 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 2370 0 0 {name=l94_c0 lab=PC2}
C {devices/lab_pin.sym} 1440 2430 0 0 {name=l94_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 2400 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2370 0 0 {name=l95_c0 lab=PHOB}
C {devices/lab_pin.sym} 1680 2430 0 0 {name=l95_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l96_c0 lab=PHCB}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l96_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 2600 0 0 {name=CW25 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 2570 0 0 {name=l97_c0 lab=PHCM}
C {devices/lab_pin.sym} 240 2630 0 0 {name=l97_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 2600 0 0 {name=CW26 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 2570 0 0 {name=l98_c0 lab=PHC}
C {devices/lab_pin.sym} 480 2630 0 0 {name=l98_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2600 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l99_c0 lab=PHEM}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l99_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 2600 0 0 {name=CW28 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 2570 0 0 {name=l100_c0 lab=PHE}
C {devices/lab_pin.sym} 960 2630 0 0 {name=l100_c1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=CW29 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l101_c0 lab=PHEB}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l101_c1 lab=VSS}
