# flow/timing.tcl: timing of the routed sequencer at one corner, in OpenSTA
# inside openroad; flow/figures.sh runs it once for the slow and once for the
# fast corner, each in its own session, so that no corner's delays reach the
# other's.
#
#   openroad -no_init -exit flow/timing.tcl
#   env: FLOW_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#        CORNER        a name for the report (slow, fast)
#        CORNER_LIB    that corner's Liberty of sky130_fd_sc_hd
#        SDC           the constraints (flow/drosq_seq.sdc, with the 5% derate)
#
# Parasitics: the flow's SPEF of the routed layout (OpenRCX, the platform's
# rules: one nominal set, used at both corners). Clocks propagated through the
# built tree. Prints "name = value" lines: setup_slack_ns and hold_slack_ns (the
# worst of every check: setup, recovery, clock gating, the SDC's bounds and
# outputs; hold, removal, output hold), max_slew_cap_violations, and the counts
# antenna_violations and unrouted_nets of the routed database. Any error exits 1.

proc need { var } {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    error "environment variable $var is not set"
  }
  return $::env($var)
}

proc need_file { path } {
  if { ![file readable $path] } { error "missing: $path" }
  return $path
}

proc timing { } {
  set results [need FLOW_RESULTS]
  set corner [need CORNER]
  read_db [need_file $results/6_final.odb]
  read_liberty [need_file [need CORNER_LIB]]
  read_spef [need_file $results/6_final.spef]
  read_sdc [need_file [need SDC]]
  set_propagated_clock [all_clocks]

  # Every net of the routed design must carry the SPEF's parasitics.
  report_parasitic_annotation -report_unannotated

  puts "--- $corner: constraints check"
  check_setup -verbose
  puts "--- $corner: worst setup path"
  report_checks -path_delay max -fields {slew cap fanout} -digits 3
  puts "--- $corner: worst hold path"
  report_checks -path_delay min -fields {slew cap fanout} -digits 3
  puts "--- $corner: clock gating check"
  report_checks -to [get_pins u_cg/GATE] -path_delay min_max -digits 3
  puts "--- $corner: endpoints"
  report_checks -path_delay max -format end -group_path_count 100
  report_checks -path_delay min -format end -group_path_count 100
  report_check_types -max_slew -max_capacitance -max_fanout -violators

  # OpenSTA returns seconds; the figures are in ns.
  set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
  set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
  set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                   + [sta::max_fanout_violation_count]}]

  # Routing checks on the database itself.
  set antenna [check_antennas]
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } { continue }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
    if { [$net getWire] eq "NULL" } {
      incr unrouted
      puts "unrouted net: [$net getName]"
    }
  }

  puts "setup_slack_ns = [format %.4f $setup]"
  puts "hold_slack_ns = [format %.4f $hold]"
  puts "max_slew_cap_violations = $drv"
  puts "antenna_violations = $antenna"
  puts "unrouted_nets = $unrouted"
}

if { [catch timing msg] } {
  puts stderr "flow/timing.tcl: error: $msg"
  exit 1
}
exit 0
