# ----------------------------------------------------------------------------------------------
# constraint.sdc: register timing at 50 MHz
# ----------------------------------------------------------------------------------------------
current_design trim_reg

# ---- clock ----
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- environment ----
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---- write port ----
# we, addr and wdata come from registers of the host on the same clock.
set write_port [get_ports {we addr[*] wdata[*]}]
set_input_delay  -clock clk -max 8.0 $write_port
set_input_delay  -clock clk -min 1.0 $write_port

# ---- outputs ----
# rdata is a mux on addr, so addr to rdata is a path through the block within one cycle.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ---- reset ----
# rst_n is asynchronous and only its release is synchronised. The synchroniser's recovery check
# is replaced by a bound on the wire, and its removal check is dropped.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
