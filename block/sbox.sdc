# The place-and-route script reads no Liberty, so nothing is timed against this clock yet.
create_clock -name clk -period 4.0 [get_ports clk]
