* Hescap charge amplifier

.subckt charge_amp AVDD VSS VG VREFF VREFC OUTP OUTN IREF RS RSB PRESET PRESETB

* OTA, VG on the inverting input. The CMFB samples and presets from VREFC, the filter node ahead of
* the hold switch, because any charge on the held VREFF reaches OUTP about 240 times over.
xota AVDD VSS VREFF VG OUTP OUTN VREFC IREF RS RSB PRESET PRESETB ota_fc

* reset switch, OUTP onto VG in precharge
xreset AVDD VSS OUTP VG RS RSB reset_switch

* CF, 16 units, top plates on VG
xcf1 VG OUTP cap_cmim w=2.53u l=2.53u
xcf2 VG OUTP cap_cmim w=2.53u l=2.53u
xcf3 VG OUTP cap_cmim w=2.53u l=2.53u
xcf4 VG OUTP cap_cmim w=2.53u l=2.53u
xcf5 VG OUTP cap_cmim w=2.53u l=2.53u
xcf6 VG OUTP cap_cmim w=2.53u l=2.53u
xcf7 VG OUTP cap_cmim w=2.53u l=2.53u
xcf8 VG OUTP cap_cmim w=2.53u l=2.53u
xcf9 VG OUTP cap_cmim w=2.53u l=2.53u
xcf10 VG OUTP cap_cmim w=2.53u l=2.53u
xcf11 VG OUTP cap_cmim w=2.53u l=2.53u
xcf12 VG OUTP cap_cmim w=2.53u l=2.53u
xcf13 VG OUTP cap_cmim w=2.53u l=2.53u
xcf14 VG OUTP cap_cmim w=2.53u l=2.53u
xcf15 VG OUTP cap_cmim w=2.53u l=2.53u
xcf16 VG OUTP cap_cmim w=2.53u l=2.53u

* OUTN load matching CF, top plates on VSS
xcd1 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd2 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd3 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd4 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd5 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd6 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd7 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd8 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd9 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd10 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd11 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd12 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd13 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd14 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd15 VSS OUTN cap_cmim w=2.53u l=2.53u
xcd16 VSS OUTN cap_cmim w=2.53u l=2.53u

.ends charge_amp
