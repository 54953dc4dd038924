current_design alyramp_ctrl

set ref_period 20.0
set fb_period 6.25
set phi_period [expr {1000.0 / 620}]

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports fb]
create_clock -name phi -period $phi_period [get_ports phi]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The reference, the divided feedback and the oscillator have no fixed phase relation. Every
# crossing between them goes through a synchroniser or a bus that is static when it is read.
set_clock_groups -name clock_domains -asynchronous -group clk_ref -group fb -group phi

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set register_outputs [get_ports {reg_rdata[*]}]
set_input_delay -clock clk_ref -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay -clock clk_ref -min 0 $register_inputs
set_output_delay -clock clk_ref -max [expr {0.3 * $ref_period}] $register_outputs
set_output_delay -clock clk_ref -min 0 $register_outputs

# The detector pulses, the window comparators and the reset come from the analog side at any
# time. Each goes only into its own synchroniser, or into the clear of the reset synchronisers.
set_false_path -from [get_ports {up dn vlow vhigh rst_n}]

# The analog blocks take these as levels and sample none of them on a clock of this logic, so
# they get no hold check. A quarter of the reference period bounds their delay and keeps the bits
# of the band code close together.
set analog_controls [get_ports {en cal band[*] sel5 sel6 gate_en lock}]
set_max_delay [expr {0.25 * $ref_period}] -to $analog_controls
set_false_path -hold -to $analog_controls

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
