# Worst setup and hold slack of the routed chop_ctrl at each of the flow's corners, one corner at a time.
# The flow's final report gives only the worst over all its corners; this names the corner. Run by
# flow/run.sh through the flow's `make run`, so it sees the flow's own CORNERS, <CORNER>_LIB_FILES,
# RESULTS_DIR and REPORTS_DIR. Times the routed database with the flow's extracted parasitics (6_final.spef,
# OpenRCX with the platform's rules) under the project's SDC, clocks propagated.
# Writes REPORTS_DIR/flow_slack.txt, a line for each corner and check: CORNER CHECK SLACK_NS ENDPOINT.

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set out_file $::env(REPORTS_DIR)/flow_slack.txt
set out [open $out_file.part w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    # the worst path of any group (registers, ports, the clock gate, recovery and removal)
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    if { $path eq "" } {
      error "no timed $check path at corner $corner"
    }
    puts $out "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
close $out
# whole or not at all: a crash above leaves no report
file rename -force $out_file.part $out_file
