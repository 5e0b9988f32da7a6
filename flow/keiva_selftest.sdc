# ----------------------------------------------------------------------------
# keiva_selftest.sdc -- tester clock and port timing of the sequencer
# ----------------------------------------------------------------------------

set clk_period 100.0

# Clock
create_clock -name CLK -period $clk_period [get_ports CLK]
# Hold sees the skew of one edge only, since jitter moves launch and capture alike.
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold  0.1 [get_clocks CLK]
set_clock_transition  0.5 [get_clocks CLK]

# Tester inputs
# The tester drives START and releases RST_N between 10 ns and 30 ns after the
# clock edge, so the release of the reset is timed (recovery and removal).
set tester_inputs [get_ports {START RST_N}]
set_input_delay -clock CLK -max 30.0 $tester_inputs
set_input_delay -clock CLK -min 10.0 $tester_inputs
set_input_transition 1.0 [all_inputs]

# RDY from the analog core
# RDY has no phase relation to CLK and enters a two-stage synchroniser, so its
# path to the first stage is not timed.
set_false_path -from [get_ports RDY]

# Tester strobes
# The tester samples the outputs 30 ns ahead of the next edge.
set_output_delay -clock CLK -max 30.0 [all_outputs]
set_output_delay -clock CLK -min 0.0  [all_outputs]
set_load 0.05 [all_outputs]
