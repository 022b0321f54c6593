# idring_block: constraints of the idring block, written by idring/views/sdc.py from docs/spec.md
# section 9 (sdc.*) and section 3 (derate.early, derate.late); do not edit.
# Units: ps and fF, the Liberty files' (views/lib/*.lib).
# Clock CK on the true rail CK_P; every other input and every output is
# constrained against it.
create_clock -name CK -period 100 [get_ports CK_P]
set_clock_uncertainty 5 [get_clocks CK]
set_input_delay 0 -clock CK [all_inputs -no_clocks]
set_output_delay 0 -clock CK [all_outputs]
set_input_transition 9 [all_inputs]
set_load 10 [all_outputs]
set_max_transition 45 [current_design]
set_max_capacitance 40 [current_design]
set_timing_derate -early 1
set_timing_derate -late 1
