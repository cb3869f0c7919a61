current_design seq

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossing outputs
# both xdown output inverters are sized as a buf_1 output
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk dec}]

# clk is clk_l, CLK inverted, so the flops take dec on the falling edge of CLK. dec changes only
# after the strobe on the rising edge of CLK, half a period later at 50% duty: strobe within 5 ns,
# latch at most 30 ns and xdown at most 20 ns, less 0 to 20 ns for the clk crossing itself, put
# the change 480 to 555 ns after the clk edge
set_input_delay -clock clk -max 560 [get_ports dec]
set_input_delay -clock clk -min 480 [get_ports dec]

# power-on reset
# the hv pull-down releases por_l within a nanosecond. its assertion through the weak pull-up
# takes some 200 ns, but only clears the flops, and no path times that edge
set_input_transition 1.0 [get_ports por]
set_input_delay -clock clk 0 [get_ports por]

# por is asynchronous and goes through the release synchroniser, so only a bound on its wire stays
set_max_delay -ignore_clock_latency 20 -from [get_ports por]
set_false_path -hold -from [get_ports por]

# loads
# rst_n: a buf_1 input and 200 um of wire; hyst: the lvlup input inverter and its 4 um hv
# pull-down gate, and 50 um of wire
set_load 0.025 [get_ports rst_n]
set_load 0.020 [get_ports hyst]

# hysteresis control
# the clkgen flop takes hyst on p1 rise, at least 45 ns after CLK rises (strobe lead and gap),
# so at least 525 ns after the clk edge. less lvlup (about 5 ns) and the flop's setup, that is
# still after the falling edge of clk
set_output_delay -clock clk -clock_fall 0 [get_ports hyst]

# reset out
# RST_N is read asynchronously outside, so it keeps only a bound on its wire
set_output_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 20 -to [get_ports rst_n]
set_false_path -hold -to [get_ports rst_n]
