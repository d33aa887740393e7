* Hescap charge count of the array through its drivers
.include ../../spice/pca.sp
.include ../../build/xschem/bit_driver.spice
.include ../../build/xschem/exc_driver.spice
.include ../../build/xschem/fine_array.spice
.include ../../build/xschem/coarse_array.spice

* supply and reference, VREF from 100 ohm with the board's 100 pF
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_board 0 {vref}
rref vref_board vref 100
cref vref 0 100p

* VG held at its precharge level by a bench charge amplifier, whose output counts the charge exactly.
* delta is the count less its level, so that a measured value keeps its small digits.
vvg_level vg_level 0 {vref}
ecount count 0 vg_level vg 1e6
ccount vg count 20p
rcount vg count 1g
edelta delta 0 count vg_level 1

* EXC rises once at 0.3 us and stays high, so that the drivers hold their evaluate phases
vev ev_source 0 pwl(0 0 0.3u 0 0.3001u {dvdd})
rev ev_source ev 1k

* The EXC driver hands the plate drivers their two ordered phases. EXC carries only a light load
* here, because the VREF dip of its full 28 pF would reach VG through the idle plates as the count
* settles.
xexc avdd dvdd 0 vref ev exc release sink_n exc_driver
cexc exc 0 0.5p
xpca avdd 0 vref vg release sink_n f0 f1 f2 f3 f4 f5 f6 s0 s1 s2 s3 s4 s5 s6 pca
