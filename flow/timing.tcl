# ----------------------------------------------------------------------------
# timing.tcl  routed baritone_ctrl at one Liberty corner
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design  baritone_ctrl

# The flow extracts one parasitic corner from its own rules, so the slow and
# fast corners share the same SPEF.
read_spef $::env(TIMING_SPEF)
read_sdc  $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Drivers left out of the SPEF count only where they drive a net, because
# the tree builder's dummy loads have open outputs.
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "" && $net ne "NULL"} {
        incr unannotated
    }
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators
check_setup -verbose

set cells [get_cells *]
set area  0.0
foreach cell $cells {
    set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}

puts [format "setup_slack = %.4f" [worst_slack -max]]
puts [format "hold_slack = %.4f"  [worst_slack -min]]
puts [format "unannotated = %d"   $unannotated]
puts [format "cells = %d"         [llength $cells]]
puts [format "area = %.2f"        $area]
