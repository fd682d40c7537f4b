# Kept swaps into the netlist
source [file join [file dirname [info script]] timing.tcl]
source [file join [file dirname [info script]] edit.tcl]

open_design $::env(IBS_ODB) $::env(IBS_SDC)
set block [ord::get_db_block]

set kept [read_kept $::env(IBS_KEPT)]

# Report worst tt setup paths
report_checks -corner tt -path_delay max -group_path_count 10 -endpoint_path_count 1 \
    -format end > $::env(IBS_WORST_REPORT)

# Find the kit pin of each judged library input by its logic source. Names cannot be
# matched, because the flow may exchange commutative pins or buffer a net between synthesis
# and the routed build that was judged.
proc matched {instance judged} {
    set found {}
    set free [input_pins [[$::block findInst $instance] getMaster]]
    foreach {pin wanted} $judged {
        set match ""
        foreach kit $free {
            if {[logic_source $instance $kit] eq $wanted} {
                set match $kit
                break
            }
        }
        if {$match eq ""} {
            error "no input of $instance in the synthesised netlist comes from $wanted\
                (library pin $pin)"
        }
        set free [lsearch -all -inline -not -exact $free $match]
        lappend found $match $pin
    }
    return $found
}

set placed {}
foreach item $kept {
    set instance [dict get $item instance]
    set cell [dict get $item cell]
    set inst [$block findInst $instance]
    if {$inst eq "NULL"} {
        error "kept instance $instance is not in the synthesised netlist"
    }
    set master [[$inst getMaster] getName]
    if {[dict get $item kind] eq "island"} {
        set order [matched $instance [dict get $item sources]]
        if {[dict get $order A] ne "A"} { exchange_pins $instance A B }
        build_island $instance [dict get $item member]
        lappend placed {*}[island_names $instance]
        puts "apply: $instance ($master) as an island of sg2_nand2_1"
        continue
    }

    # Map inputs by logic source
    set map [matched $instance [dict get $item sources]]
    foreach {from to} [pin_map $master $cell] {
        if {![dict exists $map $from]} { dict set map $from $to }
    }
    rebuild $instance $cell $map
    lappend placed $instance
    puts "apply: $instance ($master) as $cell, pins $map"
}

# Protect placed cells from repair
foreach instance $placed {
    set_dont_touch [get_cells $instance]
}

# Report the Liberty cross-check path
set report [open $::env(IBS_PATH_REPORT) w]
close $report
foreach instance $placed {
    if {[master_of $instance] eq "sg1_nand2_1"} {
        report_checks -corner tt -path_delay max -through [get_pins $instance/Y] \
            -fields {slew cap input_pins} -digits 6 > $::env(IBS_PATH_REPORT)
        break
    }
}

# Write the swapped netlist
write_db $::env(IBS_OUT_ODB)
write_verilog $::env(IBS_OUT_VERILOG)
puts "apply: [llength $placed] library instances placed"
