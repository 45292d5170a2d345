# globoost control logic constraints

current_design globoost_ctrl

# define the 10 MHz clock
set period 100.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load the ports as in the IP
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports cmp]
set_load 0.015 [get_ports {en1 en2}]
set_load 0.1 [get_ports byp]
set_load 0.025 [get_ports ready]

# derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CMP is asynchronous, so no input delay can keep its changes away from the
# sampling edge. The window is pinned to the CLK edge at the port instead: a
# change 5 ns or more before the edge is caught by it, and a change after the
# edge is left to the next one, so hold repair keeps CMP from reaching the flop
# ahead of the clock. A change inside the window may resolve late, which STA
# cannot see.
set cmp_window 5.0
set_input_delay -max [expr {$period - $cmp_window}] -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# EN is asynchronous and drives only the flops' resets. Its release may land
# next to any edge, because the synchronised enable holds every flop through
# its D input for two more cycles. Keep a 10 ns bound on the reset wiring and
# drop the removal check.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The phase generator starts each phase on CLK delayed by four inverters, at
# least 1.5 ns at ss_cold. EN2 must settle within that delay of the rising
# edge at the port and EN1 within it of the falling edge. An output delay of
# the period less 1.5 ns, against the next edge of the same sense, sets that.
set phase_delay 1.5
set_output_delay -max [expr {$period - $phase_delay}] -clock clk [get_ports en2]
set_output_delay -max [expr {$period - $phase_delay}] -clock clk -clock_fall [get_ports en1]
set_output_delay -min 0 -clock clk [get_ports en2]
set_output_delay -min 0 -clock clk -clock_fall [get_ports en1]

# allow BYP and READY the rest of the cycle
set_output_delay -max 0 -clock clk [get_ports {byp ready}]
set_output_delay -min 0 -clock clk [get_ports {byp ready}]
