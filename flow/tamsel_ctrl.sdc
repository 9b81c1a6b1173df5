# CLOCKS
# sequence and registers: ref/2
create_clock -name clk -period 12.8 [get_ports clk]
# count windows and lock rule: the reference
create_clock -name refclk -period 6.4 [get_ports refclk]
# feedback: 281.25 MHz, the search's fastest plus margin
create_clock -name fbclk -period 3.556 [get_ports fbclk]
# reference and divider jitter, margin
set_clock_uncertainty -setup 0.15 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# a level shifter's input and ~100 um of wire
set_load 0.01 [all_outputs]

# APB: master and bus wiring take 30 % of clk each side
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk -max 3.84 $apb_in
set_input_delay -clock clk -min 0.5 $apb_in
set_output_delay -clock clk -max 3.84 [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock clk -min 0.0 [get_ports {prdata[*] pready pslverr}]

# ANALOG CONTROLS: untimed levels, settled within half a clk
set ctrl_out [get_ports {bias_en ring_en[*] band[*] icp[*] cp_en hold hold_sel[*]}]
set_output_delay -clock clk -max 6.4 $ctrl_out
set_output_delay -clock clk -min 0.0 $ctrl_out

# PFD FLAG: kit flip-flop on ref's rising edge, through wiring
set_input_delay -clock refclk -max 1.5 [get_ports perr]
set_input_delay -clock refclk -min 0.2 [get_ports perr]

# STATUS BITS: levels from the sampler and window comparator
set status_in [get_ports {mode[*] vc_hi vc_lo}]
set_input_delay -clock clk -max 3.84 $status_in
set_input_delay -clock clk -min 0.5 $status_in

# RESET: timed from the pin by the bounds below
set_input_delay -clock clk 0.0 [get_ports rst_n]

# CROSSINGS (Tamsel logic design note, Clock-domain crossings)
# rst_n: asynchronous to every clock; wiring and recovery within one period of each
set_max_delay 12.8 -ignore_clock_latency -from [get_ports rst_n] -to [get_cells {clk_rst_q[*}]
set_max_delay 6.4 -ignore_clock_latency -from [get_ports rst_n] -to [get_cells {ref_rst_q[*}]
set_max_delay 3.556 -ignore_clock_latency -from [get_ports rst_n] -to [get_cells {fb_rst_q[*}]
# rst_n: two flops in each domain take its release
set_false_path -hold -from [get_ports rst_n]
# gray count: bits within one fbclk period of each other
set_max_delay 3.556 -ignore_clock_latency -from [get_clocks fbclk] -to [get_cells {gray_q1[*}]
# gray count: the two flops take any skew
set_false_path -hold -from [get_clocks fbclk] -to [get_cells {gray_q1[*}]
# meas_run: level into a two-flop synchroniser
set_false_path -from [get_clocks clk] -to [get_cells {run_q[0]*}]
# done_ref: level into a two-flop synchroniser
set_false_path -from [get_clocks refclk] -to [get_cells {done_q[0]*}]
# edges_ref: held while done_ref is high, read two clk later
set_max_delay 12.8 -ignore_clock_latency -from [get_cells {edges_ref[*}] -to [get_clocks clk]
# edges_ref: stable when read
set_false_path -hold -from [get_cells {edges_ref[*}] -to [get_clocks clk]
# lock_en: level into a two-flop synchroniser
set_false_path -from [get_clocks clk] -to [get_cells {lock_en_q[0]*}]
# lock_ok: level, 256 cycles wide at least, into a two-flop synchroniser
set_false_path -from [get_clocks refclk] -to [get_cells {lock_ok_q[0]*}]
# mode and window flags: analog levels into two-flop synchronisers
set_false_path -from $status_in -to [get_cells {mode_q1[* vc_hi_q[0]* vc_lo_q[0]*}]
