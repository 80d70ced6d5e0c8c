current_design qr_ctrl

# OpenSTA leaves the clear-to-output arcs out by default. The latch's enable comes through
# the counter's clear on the same csb edge that clocks the latch, so that hold path is timed
# only with them in.
set ::sta_preset_clear_arcs_enabled 1

set clk_period 50.0
set frame_period [expr {10 * $clk_period}]

# clocks
create_clock -name sck -period $clk_period -waveform [list [expr {0.5 * $clk_period}] $clk_period] \
    [get_ports sck]

# A frame is modelled as ten sck periods. csb falls half a period before the first of nine
# rising edges, rises half a period after the ninth and stays high for one period, which
# times its use as the shift enable and as the counter's clear against sck as well. Its
# rising edge is put at zero because the tree builder takes a waveform's offset for latency
# and balances it with thousands of delay buffers.
create_clock -name csb -period $frame_period -waveform [list 0.0 $clk_period] [get_ports csb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# serial port, host launching sdi on the falling edge and sampling sdo on the rising one
set_input_delay -clock sck -clock_fall -max 10.0 [get_ports sdi]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports sdi]
set_output_delay -clock sck -max 10.0 [get_ports sdo]
set_output_delay -clock sck -min 0.0 [get_ports sdo]

# latch outputs to the level shifters
set_output_delay -clock csb -max 10.0 [get_ports {trim[*] refsel en enla}]
set_output_delay -clock csb -min 0.0 [get_ports {trim[*] refsel en enla}]

# rstb comes from the power-on reset, asynchronous to both clocks, so it keeps a bound and
# drops its removal check. The bound stops at the registers, since the outputs follow reset
# without a clock.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rstb] -to [all_registers]
set_false_path -hold -from [get_ports rstb]
