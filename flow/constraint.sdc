current_design sequencer

set period 10000
create_clock -name REF -period $period [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks REF]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reset_b comes from wake_reset, asynchronous to REF, through the synchroniser
set_false_path -from [get_ports reset_b]
# REF's edges at the pin must stay within the 1.5 ns limit of the clock tree's first buffer
set_input_transition 1 [get_ports clock]

# hold and ready drive clock_gen and the READY pin on REF's own edges
set_output_delay [expr $period * 0.2] -clock REF [all_outputs]
set_load 0.02 [all_outputs]
