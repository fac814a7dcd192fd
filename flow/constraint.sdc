# zamreg_cal: constraints for the stock flow and the per-corner timing in flow/run.sh
current_design zamreg_cal

# 4 MHz from the bench
set clk_period 250
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on every cell and net, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Inputs come through a kit buffer on VDDL; each output drives one level shifter's hv inverter
# (a few fF) through a short wire, and ready goes to the SoC.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# cmp: the comparator's latched decision, down-shifted to VDDL
# Our own cmp_clk strobes it a clock before it is read, so it can't move sooner than cmp_clk's
# clock-to-output plus the up-shifter and the StrongARM (1 ns at the least), and the
# comparator has 100 ns to resolve.
set_input_delay -clock clk -max 100 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# aok and en are asynchronous: aok enters a two-flop synchroniser and en resets the reset
# synchroniser at once and is released through it. The input delay only gives them a start;
# the bound below replaces the clocked check, and hold does not apply.
set async_inputs [get_ports {aok en}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs: level shifters to VIN, whose delay and the analog settling use the rest of the period
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
