# Shared timing procedures

proc open_design {odb sdc} {
    read_db $odb
    read_corners
    read_sdc $sdc
}

proc read_corners {} {
    define_corners tt ss
    foreach corner {tt ss} {
        foreach lib $::env(IBS_LIBS_[string toupper $corner]) {
            read_liberty -corner $corner $lib
        }
    }
}

# Find one corner's worst path
proc worst_path {corner {delay max}} {
    set ends [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $delay path at $corner"
    }
    set end [lindex $ends 0]
    set points [get_property $end points]
    set last [lindex $points end]
    return [list [get_property $end slack] [get_property $last arrival] \
        [get_full_name [get_property $end startpoint]] \
        [get_full_name [get_property $end endpoint]]]
}

# Read the SPEF at both corners. Pin moves are applied to a copy first, because swaps and
# islands rename pins that the routed SPEF refers to.
proc read_parasitics {spef {moves {}} {copy ""}} {
    if {[llength $moves]} {
        set list "$copy.moves"
        set handle [open $list w]
        puts $handle [join $moves "\n"]
        close $handle
        exec $::env(IBS_PYTHON) -m ibsplitvt.block.spef $spef $list $copy
        set spef $copy
    }
    foreach corner {tt ss} {
        read_spef -corner $corner $spef
    }
}
