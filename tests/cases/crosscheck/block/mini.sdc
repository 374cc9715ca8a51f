# clock 2 ns, ideal, 15 ps edges; a arrives 0.3 ns after the rising edge; q is needed 0.5 ns
# before the next rising edge and drives 5 fF
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.015 [get_clocks clk]
set_input_delay 0.3 -clock clk [get_ports a]
set_input_transition 0.015 [get_ports a]
set_output_delay 0.5 -clock clk [get_ports q]
set_load 0.005 [get_ports q]
