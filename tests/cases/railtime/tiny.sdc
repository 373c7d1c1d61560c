# Written by hand for the tests of the cone run.
create_clock -name clk -period 6.0 -waveform {0 4.0} [get_ports clk]
