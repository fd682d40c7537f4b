# Paths of the stage check
source [file join [file dirname [info script]] timing.tcl]
source [file join [file dirname [info script]] edit.tcl]

open_design $::env(IBS_ODB) $::env(IBS_SDC)
read_parasitics $::env(IBS_SPEF)
set_propagated_clock [all_clocks]
set block [ord::get_db_block]
set work $::env(IBS_WORK)

proc owner {name} {
    set pin [get_pins -quiet $name]
    if {![llength $pin]} { return "" }
    set cells [get_cells -quiet -of_objects $pin]
    if {[llength $cells] != 1} { return "" }
    return [get_full_name $cells]
}

# Write one path report
proc path_report {file corner args} {
    set handle [open $file w]
    puts $handle "# Written by ibsplitvt block (ibsplitvt/block/stagecheck.tcl)"
    close $handle
    sta::redirect_file_append_begin $file
    report_checks -corner $corner -path_delay max {*}$args -fields {slew cap input_pins} \
        -digits 5 -format full
    sta::redirect_file_end
}

# Find the worst path's stage pins. A driver that starts the path is a register, and its
# clock pin is the startpoint, which the path's points leave out.
proc stage_pins {instance corner} {
    set outputs [get_pins -of_objects [get_cells $instance] -filter "direction==output"]
    set ends [find_timing_paths -corner $corner -path_delay max -through $outputs \
                  -group_path_count 1 -sort_by_slack]
    if {![llength $ends]} {
        error "no $corner path through $instance"
    }
    set end [lindex $ends 0]
    set names [lmap point [get_property $end points] {get_full_name [get_property $point pin]}]
    set index -1
    foreach output $outputs {
        set found [lsearch -exact $names [get_full_name $output]]
        if {$found >= 0} { set index $found; set output_pin [get_full_name $output]; break }
    }
    if {$index < 1 || [owner [lindex $names [expr {$index - 1}]]] ne $instance} {
        error "the worst $corner path through $instance has no input pin of it"
    }
    set input_pin [lindex $names [expr {$index - 1}]]
    if {$index < 2} {
        error "the worst $corner path through $instance starts at its input $input_pin"
    }
    set driver_output [lindex $names [expr {$index - 2}]]
    set driver [owner $driver_output]
    if {$driver eq ""} {
        if {![llength [get_ports -quiet $driver_output]]} {
            error "$input_pin is driven by $driver_output, which is no cell or port"
        }
        return [list $output_pin $input_pin $driver_output $driver_output from]
    }
    if {$index >= 3 && [owner [lindex $names [expr {$index - 3}]]] eq $driver} {
        return [list $output_pin $input_pin $driver_output \
                    [lindex $names [expr {$index - 3}]] through]
    }
    set clocks {}
    foreach pin [get_pins -of_objects [get_cells $driver] -filter "direction==input"] {
        if {[get_property $pin is_register_clock]} { lappend clocks [get_full_name $pin] }
    }
    if {[llength $clocks] != 1} {
        error "no input of $driver on the worst $corner path through $instance"
    }
    return [list $output_pin $input_pin $driver_output [lindex $clocks 0] from]
}

# Look up a pin or port
proc terminal {name} {
    set pin [get_pins -quiet $name]
    if {[llength $pin]} { return $pin }
    return [get_ports $name]
}

proc master_name {name} {
    set driver [owner $name]
    if {$driver eq ""} { return "" }
    return [get_property [get_cells $driver] ref_name]
}

# Report every worst arc at both corners
set cells $::env(IBS_CELLS)
set results {}
foreach inst [$block getInsts] {
    set cell [[$inst getMaster] getName]
    if {[lsearch -exact $cells $cell] < 0} { continue }
    set instance [$inst getName]
    set arcs [dict create]
    foreach corner {tt ss} {
        dict lappend arcs [stage_pins $instance $corner] $corner
    }
    set count 0
    dict for {arc worst} $arcs {
        lassign $arc output input driver_output driver_input how
        set safe "[string map {/ _ \[ _ \] _ $ _} $instance]_[incr count]"
        foreach corner {tt ss} {
            set reports {}
            foreach {kind through} [list worst {} rise -rise_through fall -fall_through] {
                set file "$work/${safe}_${corner}_$kind.rpt"
                if {$kind eq "worst"} {
                    path_report $file $corner -$how [terminal $driver_input] \
                        -through [get_pins $input] -through [get_pins $output]
                } else {
                    path_report $file $corner -$how [terminal $driver_input] \
                        $through [get_pins $input] -through [get_pins $output]
                }
                lappend reports $kind [json::write string $file]
            }
            set driver [owner $driver_output]
            lappend results [json::write object \
                instance [json::write string $instance] \
                cell [json::write string $cell] \
                corner [json::write string $corner] \
                worst_at [json::write array {*}[lmap item $worst {json::write string $item}]] \
                output [json::write string $output] \
                input [json::write string $input] \
                driver [json::write string [expr {$driver eq "" ? $driver_output : $driver}]] \
                driver_cell [json::write string [master_name $driver_output]] \
                driver_output [json::write string $driver_output] \
                driver_input [json::write string $driver_input] \
                reports [json::write object {*}$reports]]
            puts "stagecheck: $instance ($cell) at $corner, $driver_input to $output"
        }
    }
}

# Write the record
set handle [open $::env(IBS_RECORD) w]
puts $handle [json::write array {*}$results]
close $handle
