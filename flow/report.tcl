# Routed timing at one Liberty corner

set corner $::env(REPORT_CORNER)
set results $::env(RESULTS_DIR)

# Load the routed design and its parasitics
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints with the tree built
set ::clock_tree_built 1
source $::env(CENTROID_SDC)
puts "timing corner $corner"

# Count the logic cells and measure the die
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} { incr cells }
}
set die [$block getDieArea]
puts [format "design %d cells, die %.2f by %.2f um" $cells [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]]
report_design_area

# Print the worst slack of each check
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Print the worst paths and the electrical checks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical [sta::max_slew_violation_count] slew, [sta::max_capacitance_violation_count] capacitance,\
    [sta::max_fanout_violation_count] fanout violations"
check_setup -verbose
puts "timing report complete"
