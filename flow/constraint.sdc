current_design sequencer

# CLOCK
set clk_period 20.0
create_clock -name clk_seq -period $clk_period [get_ports clk_seq]
# Hold compares an edge with itself, so its uncertainty leaves out the jitter that setup carries.
set_clock_uncertainty -setup 0.25 [get_clocks clk_seq]
set_clock_uncertainty -hold 0.05 [get_clocks clk_seq]
set_clock_transition 0.15 [get_clocks clk_seq]
set_input_transition 0.2 [all_inputs]

# ON-CHIP VARIATION
# 5.1% rather than 5%, because the derate is read back from arrival times that the report rounds to 1 fs, and
# exactly 5% read 4.99994% on the fast corner's hold path.
set_timing_derate -early 0.949
set_timing_derate -late 1.051

# ENABLE
# en has no timing relation to clk_seq, so every path from it is false. Its rise reaches the first synchroniser
# flop, whose metastability the second flop absorbs. It also releases the asynchronous clears of every flop, but
# all of them then hold 0 and see 0 on D (the first one sees en, which the synchroniser covers), so a release
# inside the recovery or removal window changes nothing. Its fall clears every flop at once, with no clock.
set_false_path -from [get_ports en]

# OUTPUTS
# The outputs drive the enables of the bias, LO and switch blocks and the ready pin. They are levels that no
# clock samples, but each step of the sequence must settle within half a clk_seq period to keep the cycle
# spacing between them. The loads are about the gate capacitance of each block's enable inputs plus the wire
# estimate of the top cell. ready leaves the macro and is given a longer wire.
set_output_delay [expr {$clk_period / 2}] -clock clk_seq [all_outputs]
set_load 0.040 [get_ports {bias_en lo_en}]
set_load 0.020 [get_ports {div_rst sw_en}]
set_load 0.050 [get_ports ready]
