# ============================================================================
# report.tcl    derated slack, violations and area after routing
# ============================================================================

# ---- design ----
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# ---- constraints and parasitics ----
# The flow's extraction is nominal, so both corners read the same SPEF and
# the 5 % net derate in the SDC is the only wire margin.
set ::clock_tree_built 1
source $::env(HEALTH_SDC)
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# ---- timing ----
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
foreach corner {slow fast} {
    puts "slack setup $corner = [worst_slack -corner $corner -max]"
    puts "slack hold $corner = [worst_slack -corner $corner -min]"
}

# ---- electrical ----
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "violations slew = [sta::max_slew_violation_count]"
puts "violations capacitance = [sta::max_capacitance_violation_count]"
puts "violations fanout = [sta::max_fanout_violation_count]"

# ---- antennas ----
puts "violations antenna = [check_antennas]"

# ---- area ----
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "area cells = $area"
