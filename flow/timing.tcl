set corner $::env(TIMING_CORNER)

foreach lib $::env(TIMING_LIB) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# every net with a load must carry extracted parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if { $pin == "" || [string match "Found *" $pin] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if { $net != "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    error "no parasitics on the net of $pin"
  }
}

with_output_to_variable unconstrained { check_setup -verbose }
if { [string trim $unconstrained] != "" } {
  puts stderr $unconstrained
  error "check_setup reports problems at the $corner corner"
}

puts "${corner}_setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "${corner}_hold_slack_ns = [format %.4f [worst_slack -min]]"
