# Routed band_select at one Liberty corner

# load the routed design with its extracted parasitics
foreach path $::env(CORNER_LIBS) {
  read_liberty $path
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# derate cells and nets by 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the constraints' own problems
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== end check_setup"

# report the worst paths
puts "== paths"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
puts "== end paths"

# count drivers of loaded nets that the extraction missed
proc loaded_unannotated_drivers { } {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set listing [sta::redirect_string_end]
  set count 0
  foreach line [split $listing "\n"] {
    set name [string trim $line]
    if { $name eq "" || [string match "Found *" $name] } {
      continue
    }
    set pin [get_pins -quiet $name]
    if { $pin ne "" } {
      set net [get_nets -quiet -of_objects $pin]
    } else {
      set net [get_nets -quiet $name]
    }
    if { $net eq "" || $net eq "NULL" } {
      continue
    }
    set others [expr { [llength [get_pins -quiet -of_objects $net]] - 1 }]
    incr others [llength [get_ports -quiet -of_objects $net]]
    if { $others > 0 } {
      incr count
    }
  }
  return $count
}

set unannotated [loaded_unannotated_drivers]
report_parasitic_annotation
puts "== annotation"
puts "loaded_unannotated_drivers $unannotated"
puts "== end annotation"
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end electrical"

# print the figures
puts "== slack $::env(CORNER_NAME)"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "== end slack"
