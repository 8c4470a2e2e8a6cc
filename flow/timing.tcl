# Routed band search at one Liberty corner

read_liberty $::env(BAND_SEARCH_LIBERTY)
read_db $::env(BAND_SEARCH_ODB)

# Read the constraints as after the tree, then the flow's extracted parasitics
set ::clock_tree_built 1
read_sdc $::env(BAND_SEARCH_SDC)
read_spef $::env(BAND_SEARCH_SPEF)
set sta_recovery_removal_checks_enabled 1

# Report for the log
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# Print slacks
puts "worst_setup_slack [sta::worst_slack -max]"
puts "worst_hold_slack [sta::worst_slack -min]"

# Check placement; a failed check lists its violations in the report file
if {[catch {check_placement -verbose -report_file_name $::env(BAND_SEARCH_PLACEMENT_REPORT)}]} {
    puts "placement_check failed"
} else {
    puts "placement_check clean"
}
