# wake_seq's constraints: the 10 MHz bench clock of the specification, a 5 % derate.
current_design wake_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# por and pd are asynchronous to clk (the microcontroller's power-on reset and the
# macro's power-down pin): they clear the flops at once, and their release reaches the
# count through the two-flop synchroniser. They keep a bound, a tenth of the period,
# to the flops' clears and to READY's gate; hold is not timed on them.
set async_ns [expr {0.1 * $clk_period}]
set_input_delay 0.0 -clock clk [get_ports {por pd}]
set_max_delay $async_ns -ignore_clock_latency -from [get_ports {por pd}] \
    -to [all_registers -async_pins]
# To READY the bound adds the output delay below, which the timer counts on that path.
set_max_delay [expr {$async_ns + 0.2 * $clk_period}] -from [get_ports {por pd}] \
    -to [get_ports ready]
set_false_path -hold -from [get_ports {por pd}]

# READY goes into the microcontroller's logic, clocked by clk: 20 % of the period
# outside, and the load of a few gate inputs.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports ready]
set_load 0.01 [get_ports ready]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# 5 % on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
