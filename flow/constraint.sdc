# catwalk_ctrl constraints for the stock flow
current_design catwalk_ctrl

# Clocks
# clk_div is fastest while searching at N = 10 on band 15: 146 MHz at ff, from the extracted
# ring's 1461.5 MHz reach (ring_tune, CI run of 42dc4ce). We time it at 200 MHz, 37% above that,
# the rate that the control-logic port table allows.
set ref_period 20.0
set div_period 5.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]

# slip clocks its own toggle flop, at most once a reference cycle
create_clock -name slip -period $ref_period [get_ports slip]

# The three clocks are unrelated. Every crossing goes through a two-flop synchroniser, and the
# count crosses in Gray code.
set_clock_groups -asynchronous -group {clk_ref} -group {clk_div} -group {slip}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates of 5%, early and late, on cells and wires
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Ports
# rst_n, n_div and guard are asynchronous and enter synchronisers, so a fifth of the reference
# period stands in for their source.
set data_inputs [get_ports {rst_n n_div[*] guard}]
set_input_delay -clock clk_ref -max [expr 0.2 * $ref_period] $data_inputs
set_input_delay -clock clk_ref -min 0.0 $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

set_output_delay -clock clk_ref -max [expr 0.2 * $ref_period] [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# The watchdog drives these four through gates, so they are timed against clk_div as well
set watchdog_outputs [get_ports {pfd_en hold lock ref_lost}]
set_output_delay -clock clk_div -max [expr 0.2 * $div_period] -add_delay $watchdog_outputs
set_output_delay -clock clk_div -min 0.0 -add_delay $watchdog_outputs

set_load 0.02 [all_outputs]
