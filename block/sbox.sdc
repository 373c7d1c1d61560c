# The TEL cells have no Liberty yet, so nothing is timed against this clock.
create_clock -name clk -period 4.0 [get_ports clk]
