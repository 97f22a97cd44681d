# halsh_ctrl constraints

current_design halsh_ctrl

# Constrain CLK at 10 ns, a hundredth of its 1 us period, so that the repair and the slack figures show a real margin.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# tester drive and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time RST_N, TEST, SCAN and CHAN as launched up to 2 ns after CLK rises.
# TEST and SCAN may in fact change at any time, which their synchronisers absorb. CHAN goes straight
# into CH, so it must change in track after a rising edge.
set_input_delay -clock clk -max 2.0 [get_ports {rst_n test scan chan[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n test scan chan[*]}]

# Hold the outputs to 2 ns, far inside the 400 ns that SEL has at 1 MHz before the test mux needs it.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
