# Worst slack of one corner on the final layout and its extracted parasitics
set corner $::env(SEQ_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/6_slack_$corner.rpt w]
puts $report [format "setup %.4f" [worst_slack -max]]
puts $report [format "hold %.4f" [worst_slack -min]]
close $report
