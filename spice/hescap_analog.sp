* Hescap analog front end

.subckt hescap_analog AVDD DVDD VSS VREF EXC VG CLK RST_N KEEP
+ FT6 FT5 FT4 FT3 FT2 FT1 FT0 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0

* bias and reference
xbias AVDD VSS IOTA ICMP bias_cgm
xfilter VREF VREFF VREFC TRK_H TRK_HB PRESET_H PRESETB_H AVDD VSS vref_filter

* charge amplifier, PH of the CMFB is the reset phase
xamp AVDD VSS VG VREFF VREFC OUTP OUTN IOTA RS_H RS_HB PRESET_H PRESETB_H charge_amp

* comparator, OUTN on its non-inverting input so that KEEP is high when OUTP <= OUTN
xcomp AVDD DVDD VSS OUTN OUTP STB KEEP RDY ICMP comparator

* phases
xphase DVDD VSS CLK RST_N RDY TRK RS EV STB phase_gen

* level shifters
xls_trk DVDD AVDD VSS TRK TRK_H TRK_HB level_shifter
xls_rs DVDD AVDD VSS RS RS_H RS_HB level_shifter
xls_ev DVDD AVDD VSS EV EV_H EV_HB level_shifter
xls_rst DVDD AVDD VSS RST_N PRESETB_H PRESET_H level_shifter
xls_f0 DVDD AVDD VSS FT0 F0_H F0_HB level_shifter
xls_f1 DVDD AVDD VSS FT1 F1_H F1_HB level_shifter
xls_f2 DVDD AVDD VSS FT2 F2_H F2_HB level_shifter
xls_f3 DVDD AVDD VSS FT3 F3_H F3_HB level_shifter
xls_f4 DVDD AVDD VSS FT4 F4_H F4_HB level_shifter
xls_f5 DVDD AVDD VSS FT5 F5_H F5_HB level_shifter
xls_f6 DVDD AVDD VSS FT6 F6_H F6_HB level_shifter
xls_s0 DVDD AVDD VSS SEG0 S0_H S0_HB level_shifter
xls_s1 DVDD AVDD VSS SEG1 S1_H S1_HB level_shifter
xls_s2 DVDD AVDD VSS SEG2 S2_H S2_HB level_shifter
xls_s3 DVDD AVDD VSS SEG3 S3_H S3_HB level_shifter
xls_s4 DVDD AVDD VSS SEG4 S4_H S4_HB level_shifter
xls_s5 DVDD AVDD VSS SEG5 S5_H S5_HB level_shifter
xls_s6 DVDD AVDD VSS SEG6 S6_H S6_HB level_shifter

* excitation and the half-unit rounding capacitor, two units in series
xexc AVDD VSS VREF EV_H EXC exc_driver
xhalf1 VG HALF cap_cmim w=2.53u l=2.53u
xhalf2 HALF EXC cap_cmim w=2.53u l=2.53u

* Clear the middle node of the half unit in every precharge, so that it cannot drift. The minimum
* switch adds under 1 fF to the node, which moves the half unit by about 2%.
xhalf_clear HALF RS_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* capacitor array and its drivers
xpca AVDD VSS VREF VG EV_H F0_H F1_H F2_H F3_H F4_H F5_H F6_H S0_H S1_H S2_H S3_H S4_H S5_H S6_H pca

.ends hescap_analog
