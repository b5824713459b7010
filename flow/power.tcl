# ============================================================================
# power.tcl   rx_ctrl power from the routed design and a VCD
# ============================================================================

foreach name {POWER_ODB POWER_SDC POWER_LIBERTY POWER_VCD POWER_SCOPE POWER_RCX_RULES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "\[ERROR\] $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design at the typical corner
# ----------------------------------------------------------------------------

foreach library $::env(POWER_LIBERTY) {
    read_liberty $library
}
read_db $::env(POWER_ODB)
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

# The flow's SPEF where it wrote one. Otherwise the routed wires are
# extracted here with the platform's rules and their SPEF is read back, as
# the flow's final report does. On the first routed rx_ctrl this read gave
# the 3.410 mW of the flow's own SPEF, and the extraction without it 3.152 mW.
if {[info exists ::env(POWER_SPEF)] && $::env(POWER_SPEF) ne ""} {
    read_spef $::env(POWER_SPEF)
    puts "power_parasitics spef"
} else {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(POWER_RCX_RULES)
    write_spef extracted.spef
    read_spef extracted.spef
    puts "power_parasitics extracted"
}

# ----------------------------------------------------------------------------
# Activity and power
# ----------------------------------------------------------------------------

# A cell that no Liberty file holds would add no power at all
set unmapped 0
foreach cell [get_cells *] {
    if {[get_property $cell liberty_cell] eq ""} {
        incr unmapped
    }
}
puts "power_unmapped_cells $unmapped"

# The VCD names the top level's ports beside the cells' pins
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
set pins [expr {[llength [get_pins -hierarchical *]] + [llength [all_inputs]] + [llength [all_outputs]]}]
puts "power_pins $pins"
report_power -digits 6
