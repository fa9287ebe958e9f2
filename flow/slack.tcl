# ------------------------------------------------------------------------------
# slack.tcl   worst slack of the routed pll_ctrl at one corner
# ------------------------------------------------------------------------------

# Environment: PLATFORM_TCL, LIBERTY_FILES, FINAL_ODB, FINAL_SPEF, FLOW_SDC,
# CORNER_NAME. One corner a session, so that no latency mixes two corners.
source $::env(PLATFORM_TCL)
foreach library $::env(LIBERTY_FILES) {
    read_liberty $library
}
read_db $::env(FINAL_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)

# Paths
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -violators

# Figures
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

set block [ord::get_db_block]
set die   [$block getDieArea]
set scale [$block getDbUnitsPerMicron]
puts "corner $::env(CORNER_NAME)"
puts "die_um [expr {double([$die dx]) / $scale}] [expr {double([$die dy]) / $scale}]"
set logic_cells 0
foreach instance [$block getInsts] {
    if {![regexp {^(FILLER|DECAP|TAPCELL)} [[$instance getMaster] getName]]} {
        incr logic_cells
    }
}
puts "instances [llength [$block getInsts]]"
puts "logic_cells $logic_cells"
exit
