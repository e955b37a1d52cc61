# times in ps, capacitances in fF
current_design talring_ctrl

set reference_period 4000
set io_share 0.2

create_clock -name ref -period $reference_period [get_ports clk]

# the dividers run at up to 7 GHz / 14 during the band search
create_clock -name div  -period 2000 [get_ports div]
create_clock -name divb -period 2000 [get_ports divb]

# every crossing between the reference and a divider clock goes through a two-flop synchroniser
set_clock_groups -asynchronous -group {ref} -group {div} -group {divb}

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

set data_inputs [list [get_ports late] [get_ports reg_write] [get_ports reg_addr*] [get_ports reg_wdata*]]
set_input_delay [expr $reference_period * $io_share] -clock ref $data_inputs
set_output_delay [expr $reference_period * $io_share] -clock ref [all_outputs]

# rst_n is asserted asynchronously and released through a synchroniser on each clock
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
