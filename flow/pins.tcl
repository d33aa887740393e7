# Pin placement

# Clock and control on the left, the trial code on the right towards the plate drivers'
# level shifters, and the result at the bottom
set_io_pin_constraint -pin_names {clk rst_n start keep} -region left:*
set_io_pin_constraint -pin_names {segment[*] fine_trial[*]} -region right:*
set_io_pin_constraint -pin_names {coarse[*] fine[*] done} -region bottom:*
