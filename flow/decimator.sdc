# ============================================================================
# decimator.sdc  timing constraints of the sinc3 decimator
# ============================================================================

# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------
create_clock -name dclk -period 500 [get_ports dclk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Bitstream and reset
# ----------------------------------------------------------------------------
# DOUT is timed from the DCLK fall at the port, where the channel delivers an
# ideal edge, so the clock tree latency to the integrators is charged against
# the 2.4 ns that DOUT holds after the fall. The -max covers its 15 ns settling.
set_input_delay -clock dclk -clock_fall -min  2.4 [get_ports dout]
set_input_delay -clock dclk -clock_fall -max 20.0 [get_ports dout]

# rst_n is asynchronous to DCLK and nothing here synchronises its release, so
# its paths are cut. A release that misses a falling edge only changes the
# start state, which the combs clear within three outputs.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {dout rst_n}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# data and valid are taken to load a register file clocked on the next DCLK
# fall, with one D pin and its wire (5 fF), 0.5 ns of setup and no hold.
set_load 0.005 [all_outputs]
set_output_delay -clock dclk -clock_fall -max 0.5 [all_outputs]
set_output_delay -clock dclk -clock_fall -min 0.0 [all_outputs]
