# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_input_transition 0.6 [all_inputs]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# INPUTS AND OUTPUTS
# en is timed as if the SoC launched it from clk, which times the gate's enable
# against clk. An en with no relation to clk is left to the synchroniser.
set_input_delay 2 -clock clk [get_ports {en tsel[*]}]
set_output_delay 2 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# MODE INPUTS
# lin and lin_trim are the SoC's static configuration. They pass a latch that is open only
# while en is low and the stage is off, and the SoC holds them from before en rises until en
# falls, so no path from them to a flop or an output is timed.
set_false_path -from [get_ports {lin lin_trim[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
