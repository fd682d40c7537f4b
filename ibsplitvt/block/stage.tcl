# Stage check after routing
source [file join [file dirname [info script]] timing.tcl]
source [file join [file dirname [info script]] edit.tcl]

open_design $::env(IBS_ODB) $::env(IBS_SDC)
set block [ord::get_db_block]
set_propagated_clock [all_clocks]

proc parasitics {{moves {}}} {
    read_parasitics $::env(IBS_SPEF) $moves [file join $::env(IBS_WORK) stage_moved.spef]
}
parasitics

set kept [read_kept $::env(IBS_KEPT)]

# Return the input and delay of the stage at an output. The delay runs from the input to
# the pin after the output, and therefore includes the output net.
proc stage {output corner {input ""}} {
    set through [expr {$input eq "" ? {} : [list -through [get_pins $input]]}]
    set paths [find_timing_paths -corner $corner -path_delay max {*}$through \
                   -through [get_pins $output]]
    if {![llength $paths]} {
        return {}
    }
    set points [get_property [lindex $paths 0] points]
    set names [lmap point $points {get_full_name [get_property $point pin]}]
    set index [lsearch -exact $names $output]
    if {$index < 1 || $index + 1 >= [llength $points]} {
        error "the worst $corner path through $output has no stage around it"
    }
    set start [get_property [lindex $points [expr {$index - 1}]] arrival]
    set end [get_property [lindex $points [expr {$index + 1}]] arrival]
    return [list [lindex $names [expr {$index - 1}]] [expr {$end - $start}]]
}

# Clear dont_touch in memory
foreach inst [$block getInsts] {
    if {[$inst isDoNotTouch]} { $inst setDoNotTouch 0 }
}

# Time library cell, then kit cell
set results {}
foreach item $kept {
    if {[dict get $item kind] eq "island"} { continue }
    set instance [dict get $item instance]
    set cell [dict get $item cell]
    set master [dict get $item master]
    if {[$block findInst $instance] eq "NULL" || [master_of $instance] ne $cell} {
        lappend results [json::write object instance [json::write string $instance] \
                             cell [json::write string $cell] removed true]
        continue
    }
    set output [get_full_name [output_pin $instance]]
    set map [pin_map $cell $master]
    set library {}
    foreach corner {tt ss} {
        dict set library $corner [stage $output $corner]
    }

    set moves [change_cell $instance $cell $master]
    if {[llength $moves]} { parasitics $moves }
    set kit_output [get_full_name [output_pin $instance]]
    set corners {}
    foreach corner {tt ss} {
        lassign [dict get $library $corner] input delay
        if {$input eq ""} {
            error "no $corner path through $output"
        }
        set kit_input "$instance/[dict get $map [lindex [split $input /] end]]"
        lassign [stage $kit_output $corner $kit_input] - kit_delay
        lappend corners $corner [json::write object \
            input [json::write string $input] \
            library_ns $delay \
            kit_ns $kit_delay]
    }
    change_cell $instance $master $cell
    if {[llength $moves]} { parasitics }
    lappend results [json::write object \
        instance [json::write string $instance] \
        cell [json::write string $cell] \
        master [json::write string $master] \
        kind [json::write string [dict get $item kind]] \
        removed false \
        corners [json::write object {*}$corners]]
    puts "stage: $instance ($cell against $master) timed at tt and ss"
}

# Write the record
set handle [open $::env(IBS_RECORD) w]
puts $handle [json::write array {*}$results]
close $handle
