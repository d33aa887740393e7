# Routed SAR logic at one library corner

read_db $::env(HESCAP_ODB)
read_liberty $::env(HESCAP_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(HESCAP_SDC)
read_spef $::env(HESCAP_SPEF)

# Derate cells and nets by 5 % each way, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the annotation and the constraints
report_parasitic_annotation -report_unannotated
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst paths and slacks
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count cells and check antennas on the routed database
if {$::env(HESCAP_ROLE) eq "setup"} {
    report_design_area
    report_cell_usage
    check_antennas
}

# Write delays for the gate-level co-simulation, and estimate the power at the typical corner
if {[info exists ::env(HESCAP_SDF)]} {
    write_sdf -no_timestamp -include_typ -digits 4 $::env(HESCAP_SDF)
    report_power -digits 4
}
