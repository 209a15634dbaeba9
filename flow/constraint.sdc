# SAR logic at 250 kHz, which covers 100 kHz
current_design sar

set clock_period 4000
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Comparator decision
# cmp moves only after trial does, and the analog side takes 3 us of the 4 us bit for the decision.
set_input_delay -clock clk -max 3000 [get_ports cmp]
set_input_delay -clock clk -min 100 [get_ports cmp]

# Reset release
# The chip releases rst_n from a synchroniser on the same clock.
set_input_delay -clock clk -max 2000 [get_ports rst_n]
set_input_delay -clock clk -min 0.3 [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp rst_n}]

# Branch enables
# trial drives the gate-switch drivers, whose slew-limited edges start within 100 ns of the clock.
set_output_delay -clock clk -max [expr {$clock_period - 100}] [get_ports {trial[*]}]
set_output_delay -clock clk -min 0 [get_ports {trial[*]}]
set_load 0.05 [get_ports {trial[*]}]

# Result, sampled by the chip on the next rising edge
set_output_delay -clock clk -max [expr {0.2 * $clock_period}] [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]
set_load 0.02 [get_ports {code[*] valid}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
