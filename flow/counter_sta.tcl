# ONE CORNER A SESSION
# 6_final.sdc carries the derates; both corners read the flow's one SPEF
set corner $::env(STA_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACKS
puts "corner: $corner"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
