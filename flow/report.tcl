# ==============================================================================
# report.tcl -- slack of the routed logic at one corner
# ==============================================================================
# openroad -exit report.tcl, with HAVRIX_LAYOUT (the flow's 6_final.odb),
# HAVRIX_SPEF (its 6_final.spef), HAVRIX_CORNER (slow or fast), HAVRIX_LIBS and
# HAVRIX_SDC in the environment. An empty HAVRIX_SPEF estimates the parasitics
# from global routing, for a layout that is not yet routed in detail.

set corner $::env(HAVRIX_CORNER)

# ------------------------------------------------------------------------------
# Design, one corner
# ------------------------------------------------------------------------------

# Generated clocks mix the corners of one session, so each corner is judged in
# a session of its own.
foreach library $::env(HAVRIX_LIBS) {
    read_liberty $library
}
read_db $::env(HAVRIX_LAYOUT)
if {$::env(HAVRIX_SPEF) ne ""} {
    read_spef $::env(HAVRIX_SPEF)
} else {
    source $::env(FLOW_HOME)/platforms/asap7/setRC.tcl
    estimate_parasitics -global_routing
}

# the SDC's port budgets count from the clock arrival, which needs the parasitics first
set ::clock_tree_built 1
read_sdc $::env(HAVRIX_SDC)

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

puts "havrix_report corner $corner"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

set block [ord::get_db_block]
set logic 0
set physical 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] isCoreAutoPlaceable] && [[$instance getMaster] getType] eq "CORE"} {
        incr logic
    } else {
        incr physical
    }
}
set core [$block getCoreArea]
set dbu  [$block getDbUnitsPerMicron]
puts "havrix_cells $logic"
puts "havrix_physical_cells $physical"
puts [format "havrix_core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts "havrix_report end"
