current_design lift_control

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# gclk is clk through the and gate behind the enable latch. It is left to
# propagate through the gate's clock pin, with no generated clock on the gate's
# output: the enable comes from a latch, not from a register on the clock, so
# the latency is traced through the gate alone, and OpenSTA then times the
# latch output at the gate (clock gating setup and hold), which a generated
# clock on the output would cut.

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every crossing to the analog blocks passes a sg13g2_buf_2
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load [expr 0.0026 + 0.010] [all_outputs]

# cmp changes only after strobe rises: strobe's flop, its buffer, the
# comparator's decision (1.5 ns at slow) and SR latch and the input buffer
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# en is asynchronous and reaches only the reset pins of the two-flop
# synchroniser, so its release is a timing exception. The bound keeps the
# wire short, and removal is not checked because the first stage may go
# metastable by design.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# the tone and strobe edges must follow clk within 3 ns, because their spacing sets f0
set_output_delay -clock clk -max [expr $clk_period - 3.0] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
