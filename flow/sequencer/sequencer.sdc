# Sequencer constraints

current_design sequencer

# Frame clock
# CLK reaches the macro through 100 ohm with 2 ns edges.
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_input_transition 2.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and wires
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.02 [all_outputs]

# Asynchronous reset
# RST_N comes from the microcontroller with no relation to CLK. It clears the
# two arm registers at once, and its release is retimed by them, so the pin has
# no recovery or removal check of its own. A 10 ns bound on its assertion path
# replaces the recovery check, and the hold side is dropped.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 10 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# Phase outputs
# Each phase drives a local switch driver inside the macro, not a register, and
# the next switch of its break-before-make pair moves half a cycle later on the
# other clock edge. An output delay of half a period less 5 ns on both edges
# makes every phase settle within 5 ns of the CLK edge that launches it, clock
# tree included, so at least 26 ns of each 31.25 ns gap is left for the switch
# drivers. The budget also holds the rising-edge phases that bound the
# integration window (cds_az and int_in) to within 5 ns of each other. The
# mixed-edge gates (cds_shg, cds_shr, int_gnd) are timed from both banks.
set phase_budget 5.0
set phase_delay [expr {$period / 2.0 - $phase_budget}]
set_output_delay -max $phase_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk -add_delay [all_outputs]
set_output_delay -max $phase_delay -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]
