# CLOCKS
create_clock -name ck250 -period 4.0 [get_ports ck250]

# The tree clock makes ck125 from ck250 falling through an inverter, a flop and sg13g2_buf_2, which
# puts its edges 0.2 ns (fast) to 0.5 ns (slow) after ck250 falls. The latency is the middle of
# that, and the rest is uncertainty between the two clocks only, since a min and max latency
# would also be charged to every path within ck125.
create_clock -name ck125 -period 8.0 -waveform {2.0 6.0} [get_ports ck125]
set_clock_latency -source 0.35 [get_clocks ck125]

# Both clocks come from the lane's CMOS dividers. We allow 50 ps of hold and 100 ps of setup
# for their jitter and supply noise.
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -setup 0.1 [all_clocks]
foreach {from to} {ck250 ck125 ck125 ck250} {
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -hold 0.2
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -setup 0.25
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports ck250]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports ck125]

# A tree output stage is about the size of the smallest inverter.
set lane_inputs [get_ports {d250[*] mon}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $lane_inputs

set host_inputs [get_ports {rst_n paddr[*] psel penable pwrite pwdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $host_inputs

# Each output drives a short route to a DAC, the divider or the host, about 10 fF.
set_load 0.01 [all_outputs]

# TREE LINES
# d250 changes just after ck250 falls and holds for a whole ck250 period. The tree's output
# latches take 0.1 to 0.6 ns from the edge, and the route to the logic up to 0.4 ns more.
set_input_delay -clock ck250 -clock_fall -max 1.0 [get_ports {d250[*]}]
set_input_delay -clock ck250 -clock_fall -min 0.1 [get_ports {d250[*]}]

# MONITOR
# mon holds each monitor decision for 1 ns, so the word clock can only meet part of it. Its window
# runs from 0.7 ns before to 0.1 ns after the ck125 edge at the register that takes it, since the
# lane sets the phase of mon against the logic's tree. Counted from the pin, the tree's 0.7 to
# 1.3 ns would have to be matched by hold buffers, which the timing repair does not insert on a
# path from an input.
set mon_clock [get_pins {mon_word*/CLK}]
set_input_delay -clock ck125 -reference_pin $mon_clock -max 7.3 [get_ports mon]
set_input_delay -clock ck125 -reference_pin $mon_clock -min 0.1 [get_ports mon]

# RESET
# rst_n asserts every register at once and is released through a synchroniser for each clock,
# so no path from the pin is timed.
set_input_delay -clock ck125 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# REGISTER BUS AND WORD
# The host runs its register bus and takes the word on ck125. It keeps a quarter of the period
# on each side for its own flops and route, since prdata is decoded from paddr within the cycle.
set host_outputs [get_ports {prdata[*] pready pslverr word[*] ready fail}]
set_input_delay -clock ck125 -max 2.0 [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set_input_delay -clock ck125 -min 0.2 [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set_output_delay -clock ck125 -max 2.0 $host_outputs
set_output_delay -clock ck125 -min 0.0 $host_outputs

# CODES
# The codes and rst_div are static levels for the lane's DACs and divider, which change at most
# once a word clock. Half a period is left for their route.
set codes [get_ports {h1[*] hp[*] lp[*] ioff[*] mon_off[*] mon_dly[*] rst_div}]
set_output_delay -clock ck125 -max 4.0 $codes
set_output_delay -clock ck125 -min 0.0 $codes
