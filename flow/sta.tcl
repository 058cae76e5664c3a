# ==============================================================================
# sta.tcl: routed kudrel_correct at the slow and fast corners
# ==============================================================================

# --- Design --------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# --- Checks --------------------------------------------------------------------
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach corner {slow fast} {
  puts "corner $corner setup_slack_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "corner $corner hold_slack_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3

# --- Cells ---------------------------------------------------------------------
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} { incr logic_cells }
}
puts "cells $logic_cells"
