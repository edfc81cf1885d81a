create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk en trim[*]}]
# PG_CMP and VIN_OK come from small hv inverters on DVDD, weaker than any kit cell
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {pg_cmp vin_ok}]
# every output drives one sg13g2_buf_2 input (about 3 fF) over a short wire
set_load 0.01 [all_outputs]

# static trim
# TRIM only changes while EN is low, so half a period is a loose budget that still times the path.
set_input_delay -max 500 -clock clk [get_ports {trim[*]}]
set_input_delay -min 0 -clock clk [get_ports {trim[*]}]

# asynchronous inputs
# EN, VIN_OK and PG_CMP change at any time and each meets a synchroniser or an asynchronous
# clear. They are bounded from the pin instead of timed against the clock, and get no hold check.
set_input_delay 0 -clock clk [get_ports {en vin_ok pg_cmp}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en vin_ok pg_cmp}]
set_false_path -hold -from [get_ports {en vin_ok pg_cmp}]

# outputs
# the kit buffer and the level shifter behind it take up to about 5 ns, slow and cold
set_output_delay -max 5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
