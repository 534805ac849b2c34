source /opt/signoff/sdc.tcl

create_clock -name clk -period 5.0 [get_ports clk]

set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets
# the early inputs come from kit flip-flops, whose outputs move 0.1 ns after the clock at the
# fast corner, and the macro's own inputs hold for 0 ns
set outside [at_mean_arrival clk]
set control_inputs [get_ports {rst_n start}]
set_input_delay {*}$outside -max 1.25 $control_inputs
set_input_delay {*}$outside -min 0.10 $control_inputs

# q gets the macro's read access limit, and the controller captures it a cycle after the read;
# the cocotb bench reads both figures from here and holds q unknown between them
set q_budget_ns 4.0
set q_hold_ns 0.10
set_input_delay {*}$outside -max $q_budget_ns [get_ports {q[*]}]
set_input_delay {*}$outside -min $q_hold_ns [get_ports {q[*]}]

set_output_delay {*}$outside -max 1.25 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]
