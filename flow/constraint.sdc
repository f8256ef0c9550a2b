current_design haytick_logic

set period_ns 2.2
set derate_pct 5
set io_fraction 0.2

# CLOCKS
create_clock -name clk -period $period_ns [get_ports clk]

# The start edge clocks the request flop. The ring is stopped while request equals
# acknowledge and gives its first edge at least 10 ns after run rises, so the two
# clocks never meet inside one period.
create_clock -name start -period $period_ns [get_ports start]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks start]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORTS
set data_inputs [get_ports {rst_n trip}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max [expr {$period_ns * $io_fraction}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {$period_ns * $io_fraction}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
