# clock
# The high phase holds the evaluation of the deepest path at the slow corner, late rails included,
# and the TEL_DFFR setup against the CLK fall. The low phase discharges every rail and lets the
# input latches pass the next vector.
create_clock -name clk -period 6.0 -waveform {0 4.0} [get_ports clk]

# input latches
# Every bit of e and k is captured by an sg13g2_dllrq_1 that is transparent while clk is low and holds
# through the evaluation, so the input delays are taken from the falling edge of clk. The D pin of each
# SR2TEL_X1 then changes only while clk is low, and never within the converter's hold after the rise.
# OpenSTA refuses input delays while no Liberty is read, so they are set only once one is.
if {[llength [get_libs -quiet *]] > 0} {
  set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {e k}]
  set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {e k}]
}
