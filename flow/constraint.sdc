# ============================================================================
# constraint.sdc   rx_ctrl clocks, derates and port delays (ps)
# ============================================================================

current_design rx_ctrl

set bit_clock_period  571.43
set derate            0.05
set demux_delay_max   66.6
set demux_delay_min   24.9
set word_io_share     0.25

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name CK1G75 -period $bit_clock_period [get_ports CK1G75]

# Gate after the phase register, walked back from the CK875 port through
# one-input cells. The word clock is created on that gate's output because
# a generated clock on the register's own output stops the tree builder.
proc word_clock_pin {} {
    set registers {}
    foreach cell [all_registers -cells] {
        lappend registers [get_full_name $cell]
    }

    # A top-level port's net carries the port's name in the netlist
    set net [get_nets [get_full_name [get_ports CK875]]]
    set pin [get_pins -of_objects $net -filter "direction == output"]
    for {set level 0} {$level < 8} {incr level} {
        if {[llength $pin] != 1} {
            error "CK875: expected one driver, found [llength $pin]"
        }
        set cell [get_cells -of_objects $pin]
        if {[lsearch -exact $registers [get_full_name $cell]] >= 0} {
            error "CK875: [get_full_name $cell] drives it with no gate after the register"
        }
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            error "CK875: [get_full_name $cell] has [llength $inputs] inputs, not an inverter or buffer"
        }
        set net [get_nets -of_objects $inputs]
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] == 1 &&
            [lsearch -exact $registers [get_full_name [get_cells -of_objects $driver]]] >= 0} {
            return $pin
        }
        set pin $driver
    }
    error "CK875: no register found within 8 gates of the port"
}

# Divide by 2 from the falling edges of CK1G75
create_generated_clock -name CK875 -source [get_ports CK1G75] -edges {2 4 6} \
    [word_clock_pin]

set word_clock_period [expr {2.0 * $bit_clock_period}]
set word_io_delay     [expr {$word_io_share * $word_clock_period}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early [expr {1.0 - $derate}] -cell_delay
set_timing_derate -late  [expr {1.0 + $derate}] -cell_delay
set_timing_derate -early [expr {1.0 - $derate}] -net_delay
set_timing_derate -late  [expr {1.0 + $derate}] -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set demux_ports [get_ports {DOUT[*] EOUT[*]}]

# Each DOUT/EOUT transition after the CK1G75 rise at vdd/2 in the lane bench's deser2_events.txt, clean-clone sign-off run of c7a5f98, was 47.4 to 66.4 ps at ss, 47.4 to 66.6 ps at ss with wload 2, 24.9 to 34.4 ps at ff and 33.2 to 45.9 ps at tt
set_input_delay -max $demux_delay_max -clock CK1G75 $demux_ports
set_input_delay -min $demux_delay_min -clock CK1G75 $demux_ports

# The register bus and status are on the word clock, and the trim and tap
# codes are static levels into the analog lane. CK875 leaves as the word
# clock itself and gets no output delay.
set word_inputs  [get_ports -filter "direction == input" {REG_* BIAS_OK RSTN}]
set word_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ne "CK875"} {
        lappend word_outputs $port
    }
}
set_input_delay  $word_io_delay -clock CK875 $word_inputs
set_output_delay $word_io_delay -clock CK875 $word_outputs
