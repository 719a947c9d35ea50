current_design lift_control

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# gclk (clk through the and gate behind the enable latch) gets no generated
# clock of its own. The enable comes from a latch, not from a register on the
# clock, so OpenSTA traces the latency through the gate's clock pin alone and
# times the latch's output at the gate (clock gating setup and hold). A
# generated clock on the gate's output cuts that check.

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every crossing to the analog blocks passes through a sg13g2_buf_2: its
# drive on the inputs, its 2.6 fF pin and 10 fF of wire on the outputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load [expr 0.0026 + 0.010] [all_outputs]

# cmp moves only after strobe rises: strobe's flop and buffer, the
# comparator's decision (1.5 ns at slow), its SR latch and the input buffer
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# en is asynchronous and reaches only the reset pins of the two-flop
# synchroniser, whose first stage may go metastable on release by design.
# Its release is therefore an exception: a bound keeps the wire short, and
# removal is not checked.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# the analog blocks take every output within 3 ns of clk; the strobe's lag
# behind the tone edge sets f0 (1 ns is 0.32 %)
set_output_delay -clock clk -max [expr $clk_period - 3.0] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
