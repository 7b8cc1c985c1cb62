create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# cmp comes from the comparator's output inverter (1 um and 2 um), stronger than inv_1.
# Each level shifter input is a 20 fF route estimate and about 11 fF of gates.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk pd}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]
set_load 0.04 [get_ports {trim[*] cal}]
set_load 0.05 [get_ports ready]

# The comparator and the level shifters take clk straight from the pin, so the
# analog delays below count from the clock edges at the pin and not from the tree.
# Each figure was measured with flow/delays.sp, run by hand at ss (3.0 V, 1.08 V)
# and ff (3.6 V, 1.32 V), both at 0 C and 85 C.

# comparator decision
# The comparator evaluates on the falling edge and holds its decision until the
# next one, and cmp is read on the rising edge between. Its decision took 0.37 to
# 1.13 ns at 0.5 mV of overdrive, and the last bits of a search can have less, so
# the slow figure is doubled and the fast one halved.
set_input_delay -clock clk -clock_fall -max 2.5 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.15 [get_ports cmp]

# trial code
# A code set on a rising edge must pass the level shifters and the trim DAC, and the
# outputs must settle, before the comparator evaluates on the falling edge. 15 ns is
# allowed from trim to that edge, so the logic has 10 ns after the rising edge. After
# the largest step (bit 6) the outputs were within 0.5 mV of their final value 6.2 ns
# (ss, 0 C) and 13.0 ns (ss, 85 C) after trim switched. The code must also
# hold until the decision is made. The outputs first moved 0.08 ns after trim (ff), so
# the level shifters get no credit and the whole 2.5 ns decision is required.
# cal switches the gain override and the half-lsb source and is held to the same times.
set_output_delay -clock clk -clock_fall -max 15 [get_ports {trim[*] cal}]
set_output_delay -clock clk -clock_fall -min -2.5 [get_ports {trim[*] cal}]

# ready is given half a clock, and the other half is left to the patch's own logic.
set_output_delay -clock clk -max 25 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]

# pd asserts asynchronously, and on release only the first synchroniser flop
# has a D input that differs from its reset value, so the paths from pd are
# bounded instead of timed to the clock.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay -ignore_clock_latency -from [get_ports pd] 10
set_false_path -hold -from [get_ports pd]
