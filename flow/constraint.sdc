# Constraints of tm_ctrl (the architecture, section Logic: tm_ctrl).
# clk is the Schmitt trigger of IN+, din the Schmitt trigger of IN-; the tester
# clocks at up to 10 MHz (high and low at least 40 ns) and changes din on the
# falling edge of IN+, so din is launched by the falling edge of clk.
current_design tm_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]

# 5% derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers: the Schmitt triggers and the pin buffers, like a small kit inverter;
# loads: a DAC switch gate or the Schmitt enables with their wires, 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [all_outputs]

# din: launched at the falling edge of clk. The two Schmitt triggers may differ
# by up to 25 ns (delay budget 25 ns at ss_cold; taken whole as skew), and not
# less than 0: the bit is stable from the falling edge on.
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports din]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports din]

# code: it switches the trim DAC, which settles over microseconds. Its bound
# counts from the rising edge of clk (the clock tree included): 30 ns, the
# rest of the period left to the DAC. No output delay is set, so the port
# paths below keep their own bounds and no clock's period.
set_max_delay 30.0 -from [get_clocks clk] -to [get_ports {code[*]}]

# pin[4:0] -> code and lock -> code, sch_en: combinational paths from static
# pins (OTP and pads) to the analog blocks. They keep a bound of 20 ns and no
# hold check (asynchronous inputs).
set_max_delay -ignore_clock_latency 20.0 -from [get_ports {pin[*] lock}] -to [all_outputs]
set_false_path -hold -from [get_ports {pin[*] lock}] -to [all_outputs]

# rst_n (the bias block's RDY) and lock: asynchronous resets of every register,
# and rst_n -> sch_en. RDY rises while clk is still (the tester clocks only
# after EN has been high for 5 us), so the release keeps a 20 ns bound from the
# port and no hold (removal) check.
set_max_delay -ignore_clock_latency 20.0 -from [get_ports {rst_n lock}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {rst_n lock}] -to [all_registers -async_pins]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports rst_n] -to [get_ports sch_en]
set_false_path -hold -from [get_ports rst_n] -to [get_ports sch_en]
