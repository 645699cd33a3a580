# reset_ctrl: the figures of the routed block at one corner (flow/run.sh runs it once per
# corner, so that one corner is loaded at a time). Reads from the environment:
#   REPORT_CORNER  slow | fast
#   REPORT_LIB     that corner's Liberty
#   REPORT_RCX     OpenRCX rules for that corner (the kit's max or min *.calibre rules)
#   REPORT_ODB     the flow's final database (6_final.odb)
#   REPORT_SDC     flow/reset_ctrl.sdc
#   REPORT_OUT     a folder for this corner's reports and parasitics
#   REPORT_LAYOUT  1: also check routing DRC and antennas on the final database
# Prints "report: NAME: VALUE" lines (no "=": no line of this log reads as a figure);
# any error stops openroad with a non-zero exit.

proc need_env { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "report.tcl: $name is not set"
  }
  return $::env($name)
}
proc need_file { path } {
  if { ![file readable $path] } { error "report.tcl: cannot read $path" }
  return $path
}

set corner [need_env REPORT_CORNER]
set out    [need_env REPORT_OUT]
file mkdir $out

read_liberty [need_file [need_env REPORT_LIB]]
read_db      [need_file [need_env REPORT_ODB]]
read_sdc     [need_file [need_env REPORT_SDC]]
set_propagated_clock [all_clocks]
# The 5 % derate, as the SDC sets it: late 1.05, early 0.95 on cells and nets.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

if { [info exists ::env(REPORT_LAYOUT)] && $::env(REPORT_LAYOUT) eq "1" } {
  # Routing DRC on the final database (fill included): the router's own checker. Run
  # before the extraction: after extract_parasitics in the same session it reports
  # shorts on wires that are clean (doc/failures.md F47).
  drt::check_drc -output_file $out/final_drc.rpt
  set f [open [need_file $out/final_drc.rpt]]
  set n 0
  while { [gets $f line] >= 0 } {
    if { [string match "*violation type*" $line] } { incr n }
  }
  close $f
  puts "report: drc_final_violations: $n"
  # Antennas: nets that break the kit's ratio rules.
  set ant [check_antennas -report_file $out/antenna.rpt]
  if { ![string is integer -strict $ant] } {
    error "report.tcl: check_antennas returned '$ant'"
  }
  puts "report: antenna_violations: $ant"
}

# Parasitics of the routed wires at this corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [need_file [need_env REPORT_RCX]]
write_spef $out/reset_ctrl_$corner.spef
read_spef  $out/reset_ctrl_$corner.spef
report_parasitic_annotation > $out/annotation.rpt

# Constraint checks and the worst paths, kept for a reader.
check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap input} -digits 4 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input} -digits 4 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach {name v} [list setup $setup hold $hold] {
  if { ![string is double -strict $v] || abs($v) > 1e6 } {
    error "report.tcl: no $name path is timed at $corner (worst slack '$v')"
  }
}
puts [format "report: setup_slack_ns %s: %.4f" $corner $setup]
puts [format "report: hold_slack_ns %s: %.4f" $corner $hold]

