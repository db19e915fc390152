current_design demonstrator

set clock_period 10.0
set io_fraction 0.2

create_clock -name clock -period $clock_period [get_ports clk]

set_input_delay [expr {$clock_period * $io_fraction}] -clock clock [get_ports {rst_n data*}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clock [get_ports sum*]
