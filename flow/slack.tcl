# ------------------------------------------------------------------------------
# slack.tcl   slack and output delays of the routed pll_ctrl, one corner
# ------------------------------------------------------------------------------

# Environment: PLATFORM_TCL, LIBERTY_FILES, FINAL_ODB, FINAL_SPEF, FLOW_SDC,
# CORNER_NAME, CLOCK_TO_OUTPUT. One corner a session, so that no latency
# mixes two corners.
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

# Clock to output
# Each output transition is timed from the ref_clk port edge that launches it,
# clock tree included, on its latest and its earliest path. CLOCK_TO_OUTPUT
# lists port, transition and launching edge. waveform is in seconds.
set clock  [get_clocks ref_clk]
set launch_time(rise) [sta::time_sta_ui [lindex [$clock waveform] 0]]
set launch_time(fall) [sta::time_sta_ui [lindex [$clock waveform] 1]]
puts "begin clock_to_output"
foreach {port transition launch} $::env(CLOCK_TO_OUTPUT) {
    foreach kind {max min} {
        set ends [find_timing_paths -path_delay $kind -${launch}_from $clock \
                      -${transition}_to [get_ports $port] -group_path_count 1]
        set delay none
        if {[llength $ends] == 1} {
            set last [lindex [get_property [lindex $ends 0] points] end]
            if {[get_full_name [get_property $last pin]] eq $port} {
                set delay [format %.3f [expr {[get_property $last arrival] - $launch_time($launch)}]]
            }
        }
        puts "clock_to_output $port $transition $launch $kind $delay"
    }
}
puts "end clock_to_output"
exit
