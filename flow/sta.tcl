# Sign-off timing of the routed self-test, one corner a session

foreach name {LIBERTY ODB SDC RCX_RULES STA_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "sta.tcl: $name is not set"
  }
}
set out $::env(STA_DIR)

# load the routed design with one corner's Liberty
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)

# extract the routed wires and annotate them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/routed.spef
read_spef $out/routed.spef

# report every endpoint, the worst slacks and the constraint check
report_checks -path_delay max -format end -group_path_count 100000 -digits 4 > $out/setup.rpt
report_checks -path_delay min -format end -group_path_count 100000 -digits 4 > $out/hold.rpt
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout} > $out/setup_paths.rpt
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout} > $out/hold_paths.rpt
report_worst_slack -max -digits 4 > $out/worst.rpt
report_worst_slack -min -digits 4 >> $out/worst.rpt
check_setup -verbose > $out/check_setup.rpt
report_parasitic_annotation > $out/annotation.rpt
puts "sta.tcl: reports in $out"
