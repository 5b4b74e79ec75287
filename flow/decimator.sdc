# ============================================================================
# decimator.sdc  timing constraints of the channel logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------
# DCLK is low only in the 4 to 6 ns gap at the end of each phase. The
# shortest gap is taken, so the path from the falling-edge registers into
# the CHOP register has 4 ns.
create_clock -name dclk -period 500 -waveform {0 496} [get_ports dclk]

# The ports are timed against dclk_port, a virtual copy of DCLK with an
# ideal edge at the port. As a second clock it also stops the stock flow's
# global route from creating dclk again from its period alone, which would
# drop the waveform for routing and the final report.
create_clock -name dclk_port -period 500 -waveform {0 496}

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Bitstream and reset
# ----------------------------------------------------------------------------
# DOUT is timed from the DCLK fall at the port, where the channel delivers an
# ideal edge, so the clock tree latency to the integrators is charged against
# the 2.4 ns that DOUT holds after the fall. The -max covers its 15 ns settling.
set_input_delay -clock dclk_port -clock_fall -min  2.4 [get_ports dout]
set_input_delay -clock dclk_port -clock_fall -max 20.0 [get_ports dout]

# rst_n is asynchronous to DCLK and nothing here synchronises its release, so
# its paths are cut. A release that misses a falling edge only changes the
# start state, which the combs clear within three outputs. The sequencer's
# bit count is set again by every valid of the decimator, and its first
# conversion is the fourth output.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {dout rst_n}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The readings are taken to load a register file clocked on the next DCLK
# fall, with one D pin and its wire (5 fF), 0.5 ns of setup and no hold.
set readings [get_ports {data[*] valid chopped[*] removed[*] chopped_valid}]
set_load 0.005 [all_outputs]
set_output_delay -clock dclk_port -clock_fall -max 0.5 $readings
set_output_delay -clock dclk_port -clock_fall -min 0.0 $readings

# CHOP drives the channel's CHOP input (5 fF) and must settle within 10 ns
# of the DCLK rise that launches it, so its output delay is the period less
# 10 ns.
set_output_delay -clock dclk_port -max 490.0 [get_ports chop]
set_output_delay -clock dclk_port -min   0.0 [get_ports chop]
