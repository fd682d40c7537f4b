# Swaps judged in place
source [file join [file dirname [info script]] timing.tcl]
source [file join [file dirname [info script]] edit.tcl]

open_design $::env(IBS_ODB) $::env(IBS_SDC)
set_propagated_clock [all_clocks]

set block [ord::get_db_block]
set records {}
set kept {}
set moves {}
set loaded 0

# Reread parasitics with moves
proc parasitics {{trial {}}} {
    set copy [file join $::env(IBS_WORK) "moved_[incr ::loaded].spef"]
    read_parasitics $::env(IBS_SPEF) [concat $::moves $trial] $copy
}

parasitics

# Find setup slack through a pin
proc slack_through {pin corner} {
    set paths [find_timing_paths -corner $corner -through $pin -path_delay max]
    if {![llength $paths]} {
        return ""
    }
    return [get_property [lindex $paths 0] slack]
}

# Measure both corners at an output
proc measure {output} {
    set result {}
    set net [get_nets -of_objects $output]
    foreach corner {tt ss} {
        set worst [lindex [worst_path $corner] 0]
        set load [expr {[$net capacitance [sta::find_scene $corner] max] * 1e12}]
        dict set result $corner [dict create worst $worst slack [slack_through $output $corner] \
                                     load $load]
    }
    return $result
}

# Keep a swap only if, at both tt and ss, the worst slack does not fall and the slack
# through the output rises.
proc better {before after} {
    foreach corner {tt ss} {
        if {[dict get $after $corner worst] < [dict get $before $corner worst]} { return 0 }
        if {[dict get $after $corner slack] <= [dict get $before $corner slack]} { return 0 }
    }
    return 1
}

# Check ss slack against the floor
proc covered {after} {
    return [expr {[dict get $after ss slack] >= $::floor}]
}

proc figures_json {figures} {
    if {![llength $figures]} {
        return null
    }
    set items {}
    foreach corner {tt ss} {
        lappend items $corner [json::write object \
            worst_ns [dict get $figures $corner worst] \
            slack_ns [dict get $figures $corner slack] \
            load_pf [dict get $figures $corner load]]
    }
    return [json::write object {*}$items]
}

proc record {instance master cell kind before after outcome note {edit {}}} {
    set map [expr {$cell eq "" ? {} : [pin_map $master $cell]}]
    set items [list \
        instance [json::write string $instance] \
        master [json::write string $master] \
        cell [json::write string $cell] \
        kind [json::write string $kind] \
        pins [string_object $map] \
        before [figures_json $before] \
        after [figures_json $after] \
        outcome [json::write string $outcome] \
        note [json::write string $note]]
    lappend ::records [json::write object {*}$items]
    puts "judge: $instance ($master) as $cell, $kind, $outcome"
    set item [json::write object {*}[concat [list \
        instance [json::write string $instance] \
        master [json::write string $master] \
        cell [json::write string $cell] \
        kind [json::write string $kind]] $edit]]
    if {$outcome eq "spare"} {
        lappend ::spares $item
    }
    if {$outcome eq "kept"} {
        lappend ::kept $item
        if {$kind ne "island"} { lappend ::kept_instances $instance }
    }
}
set kept_instances {}
set unconstrained {}
set spares {}

# List candidates, worst ss slack first
proc by_slack {masters} {
    set found {}
    foreach inst [get_cells *] {
        set master [get_property $inst ref_name]
        if {[lsearch -exact $masters $master] < 0} { continue }
        set name [get_full_name $inst]
        if {[lsearch -exact $::kept_instances $name] >= 0} { continue }
        set slack [slack_through [output_pin $name] ss]
        if {$slack eq ""} {
            if {[lsearch -exact $::unconstrained $name] < 0} {
                record $name $master "" none {} {} skipped "no constrained path through it"
                lappend ::unconstrained $name
            }
            continue
        }
        lappend found [list $slack $name $master]
    }
    return [lsort -real -index 0 [lsort -index 1 $found]]
}

# Trace each library input's source
proc sources_json {instance} {
    set values {}
    foreach pin [input_pins [[$::block findInst $instance] getMaster]] {
        lappend values $pin [logic_source $instance $pin]
    }
    return [string_object $values]
}

# Swap in; returns the SPEF moves
proc put {instance master cell exchange} {
    set trial [change_cell $instance $master $cell]
    if {[llength $exchange]} {
        lassign $exchange first second
        exchange_pins $instance $first $second
        lappend trial "$instance $first $instance:_exchanged_" \
            "$instance $second $instance:$first" "$instance _exchanged_ $instance:$second"
    }
    return $trial
}

proc take_back {instance master cell exchange} {
    if {[llength $exchange]} { exchange_pins $instance {*}$exchange }
    change_cell $instance $cell $master
}

# Try the swap at each candidate
proc swap_all {masters cell {exchange {}}} {
    foreach candidate [by_slack $masters] {
        lassign $candidate slack instance master
        set output [output_pin $instance]
        set before [measure $output]
        set orders [list {}]
        if {[llength $exchange]} { lappend orders $exchange }
        set done 0
        foreach order $orders {
            set trial [put $instance $master $cell $order]
            if {[llength $trial]} { parasitics $trial }
            set after [measure [output_pin $instance]]
            if {![llength $order]} { set first_after $after }
            set note [expr {[llength $order] ? "[join $order " and "] exchanged" : ""}]
            if {[better $before $after]} {
                lappend ::moves {*}$trial
                record $instance $master $cell swap $before $after kept $note \
                    [list exchange [json::write array {*}[lmap pin $order {json::write string $pin}]] \
                         sources [sources_json $instance] \
                         covers [expr {[covered $after] ? "true" : "false"}]]
                set done 1
                break
            }
            take_back $instance $master $cell $order
            if {[llength $trial]} { parasitics }
        }
        if {!$done} {
            set note [expr {[llength $exchange] ? "slower in either pin order"
                            : "slower in its own pin order"}]
            record $instance $master $cell swap $before $first_after refused $note
        }
    }
}

# Try for one coverage cell
proc cover {masters cell} {
    set spare 0
    foreach instance $::kept_instances {
        if {[master_of $instance] eq $cell} { set spare 1 }
    }
    foreach candidate [lreverse [by_slack $masters]] {
        lassign $candidate slack instance master
        set before [measure [output_pin $instance]]
        set trial [put $instance $master $cell {}]
        if {[llength $trial]} { parasitics $trial }
        set after [measure [output_pin $instance]]
        set edit [list exchange [json::write array] sources [sources_json $instance]]
        if {[covered $after] && !$spare} {
            lappend ::moves {*}$trial
            record $instance $master $cell coverage $before $after kept "" $edit
            return
        }
        take_back $instance $master $cell {}
        if {[llength $trial]} { parasitics }
        if {[covered $after]} {
            record $instance $master $cell coverage $before $after spare \
                "placed only if every swap to $cell is undone" $edit
            return
        }
        if {!$spare} {
            record $instance $master $cell coverage $before $after refused "under the margin"
        }
    }
}

# Load the island's own nets with a short-net wire, because the routed SPEF has no
# parasitics for them.
proc island_wires {xor} {
    foreach stage {n1 n2 n3} {
        foreach flavour {f r} {
            set_load $::short_net [get_nets [island_net $xor $stage $flavour]]
        }
    }
}

# Try for one SG2 island
proc cover_island {masters} {
    foreach candidate [lreverse [by_slack $masters]] {
        lassign $candidate slack xor master
        set before [measure [output_pin $xor]]
        set sources {}
        foreach pin {A B} { lappend sources $pin [logic_source $xor $pin] }
        set best ""
        foreach member {Y_F Y_R} {
            build_island $xor $member
            island_wires $xor
            set trial [island_moves $xor $member]
            parasitics $trial
            set after [measure [get_pins [lindex [island_names $xor] end]/$member]]
            if {$best eq "" || [dict get $after ss slack] > [dict get $best ss slack]} {
                set best $after
                set chosen $member
            }
            remove_island $xor $master
            parasitics
        }
        if {[covered $best]} {
            build_island $xor $chosen
            island_wires $xor
            lappend ::moves {*}[island_moves $xor $chosen]
            parasitics
            record $xor $master sg2_nand2_1 island $before $best kept "output from $chosen" \
                [list member [json::write string $chosen] sources [string_object $sources] \
                     instances [json::write array {*}[lmap name [island_names $xor] \
                                                          {json::write string $name}]]]
            lappend ::kept_instances {*}[island_names $xor]
            return
        }
        record $xor $master sg2_nand2_1 island $before $best refused "under the margin"
    }
}

# Measure the all-kit worst slack
set period [get_property [lindex [all_clocks] 0] period]
set kit_worst {}
foreach corner {tt ss} {
    dict set kit_worst $corner [lindex [worst_path $corner] 0]
}
set floor [expr {[dict get $kit_worst ss] + $::env(IBS_MARGIN) * $period}]
set short_net $::env(IBS_SHORT_NET_PF)

# Place the island first, because the XOR swaps may take every xor2_1.
if {$::env(IBS_COVERAGE)} {
    cover_island $::env(IBS_XOR2_MASTERS)
}

# Exchange no pins on the mux or gdi_f1_1, because exchanging A0 and A1 would invert S,
# and G and P of gdi_f1_1 are not interchangeable.
swap_all $::env(IBS_NAND2_MASTERS) sg1_nand2_1 {A B}
swap_all $::env(IBS_XOR2_MASTERS) ptl_xor2_1 {A B}
swap_all $::env(IBS_MUX2_MASTERS) tgmux2_1
swap_all [dict keys $::env(IBS_GDI_PINS)] gdi_f1_1

# Try the coverage cells
if {$::env(IBS_COVERAGE)} {
    cover $::env(IBS_NAND2_MASTERS) sg1_nand2_1
    cover $::env(IBS_XOR2_MASTERS) ptl_xor2_1
    cover $::env(IBS_MUX2_MASTERS) tgmux2_1
    cover [dict keys $::env(IBS_GDI_PINS)] gdi_f1_1
}

# Write the record
set final {}
foreach corner {tt ss} {
    dict set final $corner [lindex [worst_path $corner] 0]
}
set handle [open $::env(IBS_RECORD) w]
puts $handle [json::write object \
    period_ns $period \
    margin $::env(IBS_MARGIN) \
    floor_ns $floor \
    short_net_pf $short_net \
    kit_worst [json::write object tt [dict get $kit_worst tt] ss [dict get $kit_worst ss]] \
    final_worst [json::write object tt [dict get $final tt] ss [dict get $final ss]] \
    candidates [json::write array {*}$records] \
    kept [json::write array {*}$kept] \
    spares [json::write array {*}$spares]]
close $handle
puts "judge: [llength $records] candidates, [llength $kept_instances] library instances kept"
