# partrim_logic: CLK at 20 kHz, the highest permitted; port budgets from the tree's mean arrival.
current_design partrim_logic
create_clock -name CLK -period 50000 [get_ports CLK]

# pins: 0.5 ns edges, 20 fF loads
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
# 40 % a side: TRIM_PIN to T keeps a fifth of the period. TEST is timed as a pin too (recovery)
set inputs [get_ports {TEST CMP TRIM_PIN[*]}]
set_input_delay {*}$outside -max 20000 $inputs
set_input_delay {*}$outside -min 0 [get_ports {TEST TRIM_PIN[*]}]
# CMP moves microseconds after the edge that moved T: VREF settles through nA into 1 pF
set_input_delay {*}$outside -min 1000 [get_ports CMP]
set_output_delay {*}$outside -max 20000 [all_outputs]
# analog switches (VREF moves over microseconds) and tester pins strobed mid-period: none takes an
# output within 1 us of the edge
set_output_delay {*}$outside -min 1000 [all_outputs]
# TRIM_PIN static, set by the integrator or the tester; TEST's release is taken by the two
# synchroniser flops at any phase, so its removal needs no bound
set_false_path -hold -from [get_ports {TEST TRIM_PIN[*]}]
