# ROUTED DESIGN AT ONE CORNER
read_db $::env(HAYTICK_ODB)
read_liberty $::env(HAYTICK_LIBERTY)

# PARASITICS
# The platform has one extraction model, so the corner's wire spread is applied
# as a scale on every resistance and capacitance.
set scale $::env(HAYTICK_RC_SCALE)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HAYTICK_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(HAYTICK_REPORTS)/final.spef
read_spef $::env(HAYTICK_REPORTS)/final.spef

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(HAYTICK_SDC)

# REPORTS
check_setup -verbose > $::env(HAYTICK_REPORTS)/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(HAYTICK_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(HAYTICK_REPORTS)/hold.rpt

# FIGURES
puts "period_ns = [get_property [get_clocks clk] period]"
puts "derate_pct = $derate_pct"
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
