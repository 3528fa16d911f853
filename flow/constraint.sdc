# Sequencer constraints: 100 MHz clock, request and analog return timing at the ports
current_design sequencer

create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Loads: wordlines into the column's sg13g2_buf_8 drivers (9.3 fF at fast) and a wire,
# the rest into gates of a few fF
set_load 0.012 [get_ports {wl[*]}]
set_load 0.005 [get_ports {pre_n csel[*] csel_n[*] conv_en sae_go wd wdb ready late}]

# Requests: set up 3 ns before the clock rise, held 0.3 ns after it
set requests [get_ports {en we row[*] col[*] din}]
set_input_delay -clock clk -max 7.0 $requests
set_input_delay -clock clk -min 0.3 $requests

# Reset: released 1 ns after a clock fall; its assertion is asynchronous
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports rst_n]

# Analog returns after the clock rise, read bench: max at ss_cold, min at ff_hot
set_input_delay -clock clk -max -rise 2.90 [get_ports wl_far]
set_input_delay -clock clk -max -fall 7.00 [get_ports wl_far]
set_input_delay -clock clk -min -rise 1.30 [get_ports wl_far]
set_input_delay -clock clk -min -fall 5.59 [get_ports wl_far]
set_input_delay -clock clk -max -rise 5.46 [get_ports sense_done]
set_input_delay -clock clk -max -fall 7.07 [get_ports sense_done]
set_input_delay -clock clk -min -rise 2.70 [get_ports sense_done]
set_input_delay -clock clk -min -fall 5.60 [get_ports sense_done]

# Outputs to the column settle within the cycle that starts them and move no earlier than its clock rise
set outputs [all_outputs]
set_output_delay -clock clk -max 0.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Self-timed interlocks. clk reaches the outputs as data too, through clock_take and access; those paths start at its edges.

# Loop cut: the data lines hold precharge off until they fall (wd, wdb into active); access and wl_far still time active.
set_disable_timing -from C -to X [get_cells u_active]
set_disable_timing -from D -to X [get_cells u_active]

# Loop cut: pre_n gating the request latches (their late opening at its fall in the low phase is by design).
set_disable_timing -from B -to Y [get_cells u_latch_open]

# Exception: sense_done's clear of the read extension ends after the latch closes and must end before its next close.
set_multicycle_path -setup 2 -from [get_ports sense_done] -to [get_pins u_extend/RESET_B]

# Exception: a request through its open latch reaches the column only in the access of the next clock rise.
set request_latches [get_cells {u_en_latch u_we_latch u_din_latch row_latch* col_latch*}]
set_multicycle_path -setup 2 -from $request_latches -to [all_outputs]
set_multicycle_path -hold 1 -from $request_latches -to [all_outputs]

# Untimed: late's latch gate is the cut flop's output, which no clock reaches; late is a sticky flag read later.
