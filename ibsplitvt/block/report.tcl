# Routed build report
package require json::write

source [file join [file dirname [info script]] timing.tcl]

open_design $::env(IBS_ODB) $::env(IBS_SDC)
read_parasitics $::env(IBS_SPEF)
set_propagated_clock [all_clocks]

# Trace one corner's worst path
proc path_json {corner delay} {
    set ends [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $delay path at $corner"
    }
    set end [lindex $ends 0]
    set points {}
    foreach point [get_property $end points] {
        set pin [get_property $point pin]
        set instance ""
        set cell ""
        if {![catch {get_cells -of_objects $pin} owner] && [llength $owner] == 1} {
            set instance [get_full_name $owner]
            set cell [get_property $owner ref_name]
        }
        lappend points [json::write object \
            pin [json::write string [get_full_name $pin]] \
            instance [json::write string $instance] \
            cell [json::write string $cell] \
            arrival_ns [get_property $point arrival]]
    }
    return [json::write object \
        slack_ns [get_property $end slack] \
        arrival_ns [get_property [lindex [get_property $end points] end] arrival] \
        start [json::write string [get_full_name [get_property $end startpoint]]] \
        end [json::write string [get_full_name [get_property $end endpoint]]] \
        points [json::write array {*}$points]]
}

# Count cells and sum area
set block [ord::get_db_block]
set cells {}
set area 0.0
set units [[$block getDataBase] getDbuPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    set width [expr {double([$master getWidth]) / $units}]
    set height [expr {double([$master getHeight]) / $units}]
    dict incr cells $name
    if {![string match "*__fill_*" $name] && ![string match "*__decap_*" $name]} {
        set area [expr {$area + $width * $height}]
    }
}
set counts {}
foreach name [lsort [dict keys $cells]] {
    lappend counts $name [dict get $cells $name]
}
set core [$block getCoreArea]
set die [$block getDieArea]
proc box_area {box units} {
    return [expr {double([$box dx]) * [$box dy] / $units / $units}]
}

# Trace setup and hold paths
set corners {}
foreach corner {tt ss} {
    lappend corners $corner [json::write object \
        setup [path_json $corner max] \
        hold [path_json $corner min]]
}

# Write the record
set handle [open $::env(IBS_RECORD) w]
puts $handle [json::write object \
    corners [json::write object {*}$corners] \
    cell_area_um2 $area \
    core_area_um2 [box_area $core $units] \
    die_area_um2 [box_area $die $units] \
    cells [json::write object {*}$counts]]
close $handle
puts "report: written $::env(IBS_RECORD)"
