# Controller constraints

current_design hipsi_ctrl

# 983.04 kHz system clock
set period 1017.25
create_clock -name CLK -period $period [get_ports clk]

# Port budgets, a fifth of the period
set budget [expr {0.2 * $period}]
set inputs [all_inputs -no_clocks]
set_input_delay -clock CLK -max $budget $inputs
set_input_delay -clock CLK -min 0 $inputs
set_output_delay -clock CLK -max $budget [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Port drive and a 10 fF load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
