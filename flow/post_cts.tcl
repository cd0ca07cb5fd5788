# Repair after the clock tree

# Read the SDC again, so that the port budgets see the built tree
set ::clock_tree_built 1
read_sdc $::env(BACSUB_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Repair hold on the two sampled inputs alone. REP_Q and CAL reach master latches,
# which pass later paths on while transparent, so the resizer sees no setup room on
# them and inserts no hold buffer. Only the nets that drive those latches' D pins may
# take delay, so CAL's own path to AZ and PARK keeps its speed; every other net is kept
# as it is, and 0.15 ns are kept for the routed wires.
set inputs {}
foreach port {REP_Q CAL} {
    # Walk from the port through the buffers that the flow inserted, to the net that
    # drives the master latch's D pin
    set nets [list [get_nets $port]]
    while {[llength $nets] > 0} {
        set net [lindex $nets 0]
        set nets [lrange $nets 1 end]
        foreach load [get_pins -of_objects $net -filter "direction == input"] {
            set cell [get_cells -of_objects $load]
            set type [get_property $cell ref_name]
            if {$type eq "sg13g2_dllrq_1" && [get_property $load name] eq "D"} {
                if {[get_full_name $net] ne $port} { lappend inputs [get_full_name $net] }
            } elseif {[string match sg13g2_buf_* $type]} {
                lappend nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
            }
        }
    }
}
if {[llength $inputs] < 2} { error "post_cts: found [llength $inputs] sampled input nets, expected 2" }
set others {}
foreach net [get_nets *] {
    if {[get_full_name $net] ni $inputs} { lappend others $net }
}
set before {}
foreach cell [get_cells *] { lappend before [get_full_name $cell] }
set_dont_touch $others
repair_timing -hold -hold_margin 0.15 -allow_setup_violations
unset_dont_touch $others

# Keep the delay cells so inserted: the repairs after routing would size them down
foreach cell [get_cells *] {
    if {[get_full_name $cell] ni $before} {
        puts "post_cts: keeping [get_full_name $cell] ([get_property $cell ref_name])"
        set_dont_touch $cell
    }
}

# Legalise
detailed_placement
check_placement -verbose
