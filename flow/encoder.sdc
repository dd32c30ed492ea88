current_design encoder

# CLOCK
create_clock -name reg_clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks reg_clk]
set_clock_uncertainty -hold 0.05 [get_clocks reg_clk]
set_input_transition 0.15 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Budgets count from reg_clk at the port, because the comparators are clocked outside the
# encoder's tree. A decision at 2 mV is latched by 1.6 ns after the clk rise (the limit at the
# slow corner), and reg_clk rises 2.2 to 2.3 ns after it, so t arrives 0.6 ns before the edge
# that takes it. The latches hold through precharge, and the next evaluation starts after the
# next clk rise, at least 1.7 ns after reg_clk, so no input changes within 1.5 ns of the edge.
set inputs [get_ports {t[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock reg_clk -max 3.4 $inputs
set_input_delay -clock reg_clk -min 1.5 $inputs

# RESET RELEASE
# rst_n is released asynchronously to reg_clk, so its removal check is waived and recovery
# is kept. Every register reloads from t or from the first rank on each edge, so a release
# close to an edge can spoil no more than the first two codes after reset.
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# Half the period is left to the wiring and the register that takes dout
set outputs [get_ports {dout[*]}]
set_load 0.01 $outputs
set_output_delay -clock reg_clk -max 2.0 $outputs
set_output_delay -clock reg_clk -min 0.0 $outputs
