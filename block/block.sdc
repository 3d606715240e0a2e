# Timing constraints of the two-domain block (OpenROAD and OpenSTA).
# Island inputs i[*] arrive at VDDL levels; the clock and outputs are VDDH.
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.10 [get_clocks clk]
set_input_delay  0.50 -clock clk [get_ports {i[*]}]
set_output_delay 0.50 -clock clk [get_ports {o[*]}]
set_input_transition 0.10 [get_ports {i[*] clk}]
set_load 0.010 [get_ports {o[*]}]
