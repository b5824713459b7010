# ============================================================================
# keep_word_clock.tcl   word clock root ahead of clock tree synthesis
# ============================================================================

set root_inverter  INVx4_ASAP7_75t_R     ;# drives the tree's root buffer at the slow corner's slew
set phase_buffer   BUFx4f_ASAP7_75t_R    ;# 16 word enables and the register's own D input

# Gate and register of CK875
set sources [get_property [get_clocks CK875] sources]
if {[llength $sources] != 1} {
    error "CK875: expected one source pin, found [llength $sources]"
}
set gate [get_cells -of_objects [lindex $sources 0]]
set gate_input [get_pins -of_objects $gate -filter "direction == input"]
if {[llength $gate_input] != 1} {
    error "CK875: [get_full_name $gate] is not a one-input gate"
}
set phase_net [get_nets -of_objects $gate_input]

# The register's x1 output drives the gate and every word enable, so the
# enables are moved behind a buffer of their own and the gate is sized up.
# Neither is done by the stock repair, which leaves the clock's source path alone.
set enables {}
foreach pin [get_pins -of_objects $phase_net -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $gate_input]} {
        lappend enables $pin
    }
}
if {[llength $enables] > 1} {
    insert_buffer -buffer_cell $phase_buffer -net $phase_net -load_pins $enables \
        -buffer_name word_enable_buffer -net_name word_enable
}
replace_cell $gate $root_inverter

# repair_clock_inverters replaces the gate that CK875 is created on, and
# clock_tree_synthesis then crashes on the clock's lost source pin, so the
# gate is held.
set_dont_touch $gate
puts "CK875 source [get_full_name [lindex $sources 0]] held as $root_inverter, [llength $enables] loads buffered"
