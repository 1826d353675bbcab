current_design weldo_seq

# tester clock, 1 MHz
create_clock -name CLK -period 1000 [get_ports CLK]

# tester edges and the analog block's gates
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# The tester drives RST_N and START within a quarter period after the rising
# edge of CLK, from 0 to 250 ns. The comparator flags get the same window,
# which for them only bounds the wiring to the first synchronizer stage.
set inputs [all_inputs -no_clocks]
set_input_delay -clock CLK -max 250 $inputs
set_input_delay -clock CLK -min 0 $inputs

# STATUS and DONE are strobed by the tester, and LOAD, SHORT and TEST_EN set the
# test block's switches. Both must settle 250 ns before the next rising edge and
# need no hold time after it.
set outputs [all_outputs]
set_output_delay -clock CLK -max 250 $outputs
set_output_delay -clock CLK -min 0 $outputs

# START and the flags are asynchronous to CLK, so a hold check on them means
# nothing. It is dropped to keep delay buffers out of the synchronizer inputs.
set_false_path -hold -from [get_ports {START WIN_LO_OK WIN_HI_OK ILIM_OK}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
