# Hescap SAR logic constraints
# Times are in ns and loads in pF, the units of the sg13g2_stdcell Liberty.

current_design hescap_sar

# CLK at the 200 kHz stretch rate, the tighter of the two clock rates
set clk_period 5000
create_clock -name clk -period $clk_period [get_ports clk]

# Once the tree is built the clock is propagated, so every budget below counts from CLK at the
# pin, where the phase generator of the analog part takes it too
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports keep]
set_load 0.015 [get_ports {segment[*] fine_trial[*]}]
set_load 0.050 [get_ports {coarse[*] fine[*] done}]
set_max_fanout 8 [current_design]

# KEEP leaves the comparator at most 500 ns after the CLK fall that strobes it, and is taken on
# the next CLK rise
set_input_delay -clock clk -clock_fall -max 500 [get_ports keep]
set_input_delay -clock clk -clock_fall -min 0 [get_ports keep]

# START comes from the host's logic on the CLK rise, at most half a period late, and may change
# right at the edge
set_input_delay -clock clk -max 2500 [get_ports start]
set_input_delay -clock clk -min 0 [get_ports start]

# The SAR has no reset synchroniser, so RST_N must be released while CLK is low or stopped. Its
# release is timed by recovery and removal as if it came at most 2 us after a CLK fall.
set_input_delay -clock clk -clock_fall -max 2000 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# The evaluate phase moves the plates about 80 ns after the CLK rise, so the trial code must
# reach the level shifters within 50 ns of that rise
set_output_delay -clock clk -max [expr {$clk_period - 50}] [get_ports {segment[*] fine_trial[*]}]
set_output_delay -clock clk -min 0 [get_ports {segment[*] fine_trial[*]}]

# The host reads COARSE, FINE and DONE with its own registers at least half a period after the
# CLK rise that sets them
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {coarse[*] fine[*] done}]
set_output_delay -clock clk -min 0 [get_ports {coarse[*] fine[*] done}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
