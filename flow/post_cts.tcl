# SDC_FILE is unset in this stage, so the constraints come in under a name of their own
set ::clock_tree_built 1
source $::env(ALYRAMP_CONSTRAINTS)

source [file join [file dirname [info script]] padding.tcl]

# buffered reset release
# At ss the removal time of a clear grows with the slew at the pin, so a synchroniser driving
# several clears can miss the hold margin. The resizer's hold buffer is slower there than the
# recovery slack allows, so each such net gets a buf_4 behind its driver first. The names are
# given because insert_buffer crashed making one of its own in OpenROAD 26Q2.
set reset_nets {}
foreach path_end [find_timing_paths -path_delay min -path_group asynchronous \
                    -slack_max $::env(HOLD_SLACK_MARGIN) -group_path_count 1000 -endpoint_path_count 1] {
  set net [get_nets -of_objects [$path_end pin]]
  if {[get_full_name $net] in $reset_nets} {
    continue
  }
  set index [llength $reset_nets]
  lappend reset_nets [get_full_name $net]
  insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net $net \
    -buffer_name reset_buffer_$index -net_name reset_buffered_$index
}
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
