# ------------------------------------------------------------------------------
# sta.tcl -- routed timing of lomar_seq at one corner
# ------------------------------------------------------------------------------

foreach name {LOMAR_ODB LOMAR_LIBERTY LOMAR_RULES LOMAR_SDC LOMAR_OUT} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    error "sta.tcl: $name is unset or names no file"
  }
}
set out $::env(LOMAR_OUT)

# Design and one corner
read_liberty $::env(LOMAR_LIBERTY)
read_db $::env(LOMAR_ODB)

# Parasitics from the routing
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LOMAR_RULES)
write_spef $out/lomar_seq.spef
read_spef $out/lomar_seq.spef

# Constraints on the built tree, with the 5% derate
set ::clock_tree_built 1
read_sdc $::env(LOMAR_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Reports
check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

# Worst slack, in ns
foreach {side label} {max setup_ns min hold_ns} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "sta.tcl: no constrained $label path ($slack)"
  }
  puts [format "%s = %.3f" $label $slack]
}
