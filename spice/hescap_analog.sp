* Hescap analog front end

.subckt hescap_analog AVDD DVDD VSS VREF EXC VG CLK RST_N KEEP
+ FT6 FT5 FT4 FT3 FT2 FT1 FT0 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0

* bias and reference
xbias AVDD VSS IOTA ICMP bias_cgm
xfilter VREF VREFF VREFC TRK_H TRK_HB PRESET_H VSS vref_filter

* Hold VG at the filter's reference node while RST_N is low. The OTA alone charges VG's 36 pF with
* about its reference current, leaves it 80 mV short at ss_cold, and the preset stores that state
* in the CMFB. Two 0.5 um fingers as in the reset switch, about 2.5 kOhm at ss_cold.
xvg_preset VG PRESET_H VREFC VSS sg13_hv_nmos w=1u l=0.45u ng=2

* charge amplifier, PH of the CMFB is the reset phase
xamp AVDD VSS VG VREFF VREFC OUTP OUTN IOTA RS_H RS_HB PRESET_H PRESETB_H charge_amp

* comparator, OUTN on its non-inverting input so that KEEP is high when OUTP <= OUTN
xcomp AVDD DVDD VSS OUTN OUTP STB KEEP RDY ICMP comparator

* phases
xphase DVDD VSS CLK RST_N RDY TRK RS EV STB phase_gen

* level shifters
xls_trk DVDD AVDD VSS TRK TRK_H TRK_HB level_shifter
xls_rs DVDD AVDD VSS RS RS_H RS_HB level_shifter
xls_rst DVDD AVDD VSS RST_N PRESETB_H PRESET_H level_shifter

* excitation and the half-unit rounding capacitor, two units in series
* The EXC driver shifts EV to AVDD and hands the plate drivers two ordered phases, RELEASE
* (rises first, falls last) and SINK_N (falls last, rises first).
xexc AVDD DVDD VSS VREF EV EXC RELEASE SINK_N exc_driver
xhalf1 VG HALF cap_cmim w=2.53u l=2.53u
xhalf2 HALF EXC cap_cmim w=2.53u l=2.53u

* Clear the middle node of the half unit in every precharge, so that it cannot drift. The minimum
* switch adds under 1 fF to the node, which moves the half unit by about 2%.
xhalf_clear HALF RS_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* capacitor array and its drivers
xpca AVDD VSS VREF VG RELEASE SINK_N FT0 FT1 FT2 FT3 FT4 FT5 FT6 SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 pca

* Estimated wire loads of the nets that no leaf schematic holds: KEEP from the comparator to the
* SAR, the trial code from the SAR to the plate drivers, and the two bias lines. 5 fF is about 50 um
* of minimum-width metal with one pin. Without its load KEEP had only the drain junctions of the
* comparator's output inverter, and the ff_hot runs stopped at a CLK rise.
xcw_keep KEEP VSS cparasitic C=5f
xcw_ft0 FT0 VSS cparasitic C=5f
xcw_ft1 FT1 VSS cparasitic C=5f
xcw_ft2 FT2 VSS cparasitic C=5f
xcw_ft3 FT3 VSS cparasitic C=5f
xcw_ft4 FT4 VSS cparasitic C=5f
xcw_ft5 FT5 VSS cparasitic C=5f
xcw_ft6 FT6 VSS cparasitic C=5f
xcw_seg0 SEG0 VSS cparasitic C=5f
xcw_seg1 SEG1 VSS cparasitic C=5f
xcw_seg2 SEG2 VSS cparasitic C=5f
xcw_seg3 SEG3 VSS cparasitic C=5f
xcw_seg4 SEG4 VSS cparasitic C=5f
xcw_seg5 SEG5 VSS cparasitic C=5f
xcw_seg6 SEG6 VSS cparasitic C=5f
xcw_iota IOTA VSS cparasitic C=5f
xcw_icmp ICMP VSS cparasitic C=5f

.ends hescap_analog
