# SLACK AT ONE CORNER
read_liberty $env(FLOW_LIB)
read_db $env(FLOW_ODB)
read_sdc $env(FLOW_SDC)
read_spef $env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS ON THE CONSTRAINTS
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# With no constrained path the timer answers with a huge slack, which must not pass as a figure.
foreach {name check} {flow_setup_slack -max flow_hold_slack -min} {
  set slack [worst_slack $check]
  if { abs($slack) > 1e6 } {
    error "$name: no constrained path"
  }
  puts "$name = [format %.4f $slack]"
}
