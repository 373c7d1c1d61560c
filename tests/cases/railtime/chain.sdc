# Written by hand for the rail-timing tests.
create_clock -name clk -period 3.0 \
    -waveform {0 1.25} [get_ports clk]
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {e k}]
