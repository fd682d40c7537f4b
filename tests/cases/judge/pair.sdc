# Judge test clock with room at both corners
create_clock -name clk -period 2.0 [get_ports clk]
