* Hescap programmable capacitor array

.subckt pca AVDD VSS VREF VG RELEASE SINK_N F0 F1 F2 F3 F4 F5 F6 S0 S1 S2 S3 S4 S5 S6

* fine and coarse arrays
xfine VG B0 B1 B2 B3 B4 B5 B6 VSS fine_array
xcoarse VG P0 P1 P2 P3 P4 P5 P6 VSS coarse_array

* fine bit drivers, trial bits at DVDD level
xdf0 AVDD VSS VREF F0 RELEASE SINK_N B0 bit_driver
xdf1 AVDD VSS VREF F1 RELEASE SINK_N B1 bit_driver
xdf2 AVDD VSS VREF F2 RELEASE SINK_N B2 bit_driver
xdf3 AVDD VSS VREF F3 RELEASE SINK_N B3 bit_driver
xdf4 AVDD VSS VREF F4 RELEASE SINK_N B4 bit_driver
xdf5 AVDD VSS VREF F5 RELEASE SINK_N B5 bit_driver
xdf6 AVDD VSS VREF F6 RELEASE SINK_N B6 bit_driver

* coarse segment drivers
xds0 AVDD VSS VREF S0 RELEASE SINK_N P0 bit_driver
xds1 AVDD VSS VREF S1 RELEASE SINK_N P1 bit_driver
xds2 AVDD VSS VREF S2 RELEASE SINK_N P2 bit_driver
xds3 AVDD VSS VREF S3 RELEASE SINK_N P3 bit_driver
xds4 AVDD VSS VREF S4 RELEASE SINK_N P4 bit_driver
xds5 AVDD VSS VREF S5 RELEASE SINK_N P5 bit_driver
xds6 AVDD VSS VREF S6 RELEASE SINK_N P6 bit_driver

.ends pca
