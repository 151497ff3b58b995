# Usage: openroad -exit flow/report.tcl, with RESULTS_DIR, SLOW_LIB, FAST_LIB and PHEASANT_SDC set

# DESIGN
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PHEASANT_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# CELLS AND AREA
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] == "CORE"} {
        incr cells
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "flow cells %d" $cells]
puts [format "flow cell_area_um2 %.1f" [expr {$area / $dbu / $dbu}]]
set core [$block getCoreArea]
puts [format "flow core_um %.2f %.2f" \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]]

# SLACK
foreach corner {slow fast} {
    puts [format "flow slack %s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "flow slack %s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
