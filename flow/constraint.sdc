# Ustov loop logic constraints
current_design ustov_cosim

# Name the packed ports
# in_vec is {sleep, rst_n, clk_s, clk_m, qd_n, ph_n, qd_p, ph_p} and out_vec is {valid, code, sel}.
set ph_p_port  [get_ports {in_vec[0]}]
set qd_p_port  [get_ports {in_vec[1]}]
set ph_n_port  [get_ports {in_vec[2]}]
set qd_n_port  [get_ports {in_vec[3]}]
set clk_m_port [get_ports {in_vec[4]}]
set clk_s_port [get_ports {in_vec[5]}]
set rst_n_port [get_ports {in_vec[6]}]
set sleep_port [get_ports {in_vec[7]}]

# Master clock
set clk_m_period 62.5
create_clock -name clk_m -period $clk_m_period $clk_m_port

# Ring clocks
# The Gray counters count both edges of each ring output. The fastest ring in the loop is
# VCO_n at the fast corner just after a reversal from +150% to -150% FS, about 16 MHz
# (mid code 7.75 MHz, 1.5 times half the 7.03 MHz span, four DAC cells of 0.81 MHz). The
# logic test reads out up to 20.625 MHz, and 25 MHz is timed here to leave margin over both.
# The buffers shorten the high half of ph, so the waveform uses a 30% duty cycle.
set ring_period 40.0
set ring_high [expr {0.30 * $ring_period}]
create_clock -name ph_p -period $ring_period -waveform [list 0 $ring_high] $ph_p_port
create_clock -name ph_n -period $ring_period -waveform [list 0 $ring_high] $ph_n_port

# Allow for jitter and skew
# Jitter moves a setup check only, since a hold check compares one edge with itself.
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Cross between the clocks only through the synchronizers
# The rings run free against clk_m and each other. Counts cross in Gray code through two-flop
# synchronizers, and the counters' reset is released in each ring's own clock.
set_clock_groups -asynchronous -group {ph_p} -group {ph_n} -group {clk_m}

# Cut the asynchronous inputs
# qd_p and qd_n are ring taps, sampled as levels by the same two-flop synchronizers as the counts.
set_false_path -from [list $qd_p_port $qd_n_port]
# clk_s is sampled in clk_m by a two-flop synchronizer, and only its edge is used.
set_false_path -from $clk_s_port
# rst_n and sleep assert reset at once and are released through a two-flop synchronizer in
# clk_m. The sequence generator's own reset release is not synchronized, which can only shift
# its count, because each rate is decoded from the count alone.
set_false_path -from [list $rst_n_port $sleep_port]

# Drive and load the ports
# The inputs come from the ring buffers and the bench's clock buffers, and the outputs drive
# the DAC switch drivers (about 5 fF of gate) and the decimator, each through some wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Leave the receivers a fifth of clk_m
set_output_delay -max [expr {0.2 * $clk_m_period}] -clock clk_m [all_outputs]
set_output_delay -min 0 -clock clk_m [all_outputs]

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
