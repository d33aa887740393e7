Hescap residues at half an LSB through the real phase sequence
.include include/bench_common.sp

.param clock_hz=100k reset_release=2u first_precharge=1u t_switch=1
.param vref_first=0.9 vref_second=0.9 stray=20p

* sensor in fF, placed before the transient, and the stray on each terminal
vsensor sensor_ff 0 4640
vfemto femto 0 1
xsensor vg exc sensor_ff femto bench_capacitor
cstray_exc exc 0 {stray}
cstray_vg vg 0 {stray}

* front end with the trial code from the bench in place of the SAR
xfront avdd dvdd 0 vref exc vg clk rst_n keep ft6 ft5 ft4 ft3 ft2 ft1 ft0
+ seg6 seg5 seg4 seg3 seg2 seg1 seg0 hescap_analog

* Trial 464 units in the first period (four segments) and 465 in the second (fine bit 0 added), set
* just after each rising clock edge as the SAR sets them. DVDD logic behind 1 kohm with 100 ps edges, as
* from the SAR's output bridges.
vseg_on seg_on_source 0 pwl(0 0 {t_first + 2n} 0 {t_first + 2.1n} {dvdd})
rseg0 seg_on_source seg0 1k
rseg1 seg_on_source seg1 1k
rseg2 seg_on_source seg2 1k
rseg3 seg_on_source seg3 1k
vlow low_source 0 0
rseg4 low_source seg4 1k
rseg5 low_source seg5 1k
rseg6 low_source seg6 1k
vft0 ft0_source 0 pwl(0 0 {t_first + 1/clock_hz + 2n} 0 {t_first + 1/clock_hz + 2.1n} {dvdd})
rft0 ft0_source ft0 1k
rft1 low_source ft1 1k
rft2 low_source ft2 1k
rft3 low_source ft3 1k
rft4 low_source ft4 1k
rft5 low_source ft5 1k
rft6 low_source ft6 1k
ckeep keep 0 20f

* residues 20 ns before each strobe and the decisions 40 ns after it
.csparam t_keep={t_first + 0.5/clock_hz - 20n} t_keep_read={t_first + 0.5/clock_hz + 40n}
.csparam t_reject={t_first + 1.5/clock_hz - 20n} t_reject_read={t_first + 1.5/clock_hz + 40n}
.csparam t_end={t_first + 1.5/clock_hz + 50n}

.control
set num_threads=1

* Place the sensor on the converter's own threshold between codes 464 and 465, so that the split of
* the two residues is the offset and injection alone. The array's mismatch is left to dnl and range.
* An operating point at zero supply sets up the instances, whose capacitances are read after it.
op

* sum coarse segments S0 to S3 and their coupling
* The units' instance names carry bus indices, which the @ syntax cannot read, so show writes each
* unit to a file that is read back.
echo coarse units of segments S0 to S3 > array_units.txt
let cref_ff = 0
foreach segment 0 1 2 3
  let cref_ff = cref_ff + @c.xfront.xpca.xcoarse.xcc{$segment}.c1[capacitance]*1e15
  let unit = 0
  while unit < 116
    show c.xfront.xpca.xcoarse.xc{$segment}[$&unit].c1 : capacitance >> array_units.txt
    let unit = unit + 1
  end
end
let units_read = 0
fopen array_file array_units.txt
let length = 0
while length >= 0
  fread line $array_file length
  let length = $length
  strstr position "$line" capacitance
  if $position = 0
    strslice value "$line" 11 40
    let cref_ff = cref_ff + $value*1e15
    let units_read = units_read + 1
  end
end
fclose $array_file

* stop on a unit that show did not find
if units_read ne 464
  echo Error: read $&units_read of the 464 units of segments S0 to S3
  quit 1
end

* sum fine bit 0 with its wiring to VG
* The fine array is extracted, so the margin command lists bit 0's devices in fine_bit0.txt.
let bit0_ff = 0
let devices_read = 0
fopen device_file fine_bit0.txt
let length = 0
while length >= 0
  fread device $device_file length
  let length = $length
  if length > 0
    let bit0_ff = bit0_ff + @{$device}[capacitance]*1e15
    let devices_read = devices_read + 1
  end
end
fclose $device_file
if devices_read < 1
  echo Error: fine_bit0.txt lists no device of bit 0
  quit 1
end

* half unit, two units in series
let half_upper = @c.xfront.xhalf1.c1[capacitance]
let half_lower = @c.xfront.xhalf2.c1[capacitance]
let half_ff = half_upper*half_lower/(half_upper + half_lower)*1e15
let csens_ff = cref_ff + bit0_ff/2 - half_ff

* sum CF
let cf_ff = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let cf_ff = cf_ff + @c.xfront.xamp.xcf{$unit}.c1[capacitance]*1e15
end
print cref_ff bit0_ff half_ff csens_ff cf_ff
alter vsensor = csens_ff

tran 200n $&t_end

* residues just before each strobe, and the decisions after it
meas tran outp_keep find v(xfront.outp) at=$&t_keep
meas tran outn_keep find v(xfront.outn) at=$&t_keep
meas tran outp_reject find v(xfront.outp) at=$&t_reject
meas tran outn_reject find v(xfront.outn) at=$&t_reject
meas tran keep_first find v(keep) at=$&t_keep_read
meas tran keep_second find v(keep) at=$&t_reject_read
let residue_keep_mv = (outn_keep - outp_keep)/2*1e3
let residue_reject_mv = (outp_reject - outn_reject)/2*1e3
let decisions_right = (keep_first gt 0.5) * (keep_second lt 0.5)
let cm_keep = (outp_keep + outn_keep)/2
let cm_reject = (outp_reject + outn_reject)/2
print residue_keep_mv residue_reject_mv decisions_right cm_keep cm_reject
.endc
.end
