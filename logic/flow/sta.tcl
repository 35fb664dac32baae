# the routed design at one corner
read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $env(SDC)
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
foreach {check side} {setup -max hold -min} {
  set slack [worst_slack $side]
  # No constrained path gives an infinite slack, which is no figure.
  if { abs($slack) > 1e6 } {
    puts "no $check path at $env(CORNER)"
    exit 1
  }
  puts [format "%s_%s_ns = %.3f" $check $env(CORNER) $slack]
}
