# Timing-driven swap of kit instances for library cells
package require json::write

source [file join [file dirname [info script]] timing.tcl]

# Read the synthesised netlist at both corners
read_db $::env(IBS_ODB)
read_corners
read_sdc $::env(IBS_SDC)

set block [ord::get_db_block]
set records {}
set kept {}

# Pin maps of kit masters whose library cell names its pins otherwise
set pin_maps [dict create]
foreach {master map} $::env(IBS_GDI_PINS) {
    dict set pin_maps [list $master gdi_f1_1] $map
}

# Worst paths of the synthesised netlist at tt, before any swap
report_checks -corner tt -path_delay max -group_path_count 10 -endpoint_path_count 1 \
    -format end > $::env(IBS_WORST_REPORT)

# Report of one corner's worst setup path
proc measure {} {
    set result {}
    foreach corner {tt ss} {
        lassign [worst_path $corner] slack arrival start end
        dict set result $corner [dict create slack $slack arrival $arrival start $start end $end]
    }
    return $result
}

proc no_slower {before after} {
    foreach corner {tt ss} {
        if {[dict get $after $corner slack] < [dict get $before $corner slack]} {
            return 0
        }
    }
    return 1
}

proc corner_json {figures} {
    set items {}
    foreach corner {tt ss} {
        lappend items $corner [json::write object \
            slack_ns [dict get $figures $corner slack] \
            arrival_ns [dict get $figures $corner arrival] \
            start [json::write string [dict get $figures $corner start]] \
            end [json::write string [dict get $figures $corner end]]]
    }
    return [json::write object {*}$items]
}

proc record {instance master cell kind before after outcome note} {
    set pins {}
    if {[dict exists $::pin_maps [list $master $cell]]} {
        foreach {kit library} [dict get $::pin_maps [list $master $cell]] {
            lappend pins $kit [json::write string $library]
        }
    }
    lappend ::records [json::write object \
        instance [json::write string $instance] \
        master [json::write string $master] \
        cell [json::write string $cell] \
        kind [json::write string $kind] \
        pins [json::write object {*}$pins] \
        before [corner_json $before] \
        after [corner_json $after] \
        outcome [json::write string $outcome] \
        note [json::write string $note]]
}

# Worst tt slack of the paths through an instance's output
proc output_slack {instance} {
    set pin [get_pins -of_objects [get_cells $instance] -filter "direction==output"]
    set paths [find_timing_paths -corner tt -through $pin -path_delay max]
    if {[llength $paths] == 0} {
        error "no path through $instance at tt"
    }
    return [get_property [lindex $paths 0] slack]
}

proc by_slack {masters} {
    set found {}
    foreach inst [get_cells *] {
        if {[lsearch -exact $masters [get_property $inst ref_name]] >= 0} {
            set name [get_full_name $inst]
            lappend found [list [output_slack $name] $name [get_property $inst ref_name]]
        }
    }
    return [lsort -real -index 0 [lsort -index 1 $found]]
}

proc signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} { lappend pins [$mterm getName] }
    }
    return [lsort $pins]
}

# Put cell in place of an instance. replace_cell keeps pin names, so an instance whose pins
# are named otherwise is made again under its own name and in its own module, each net
# moving to the pin that the map gives.
proc remaster {instance cell} {
    set inst [$::block findInst $instance]
    set master [$inst getMaster]
    set name [$master getName]
    if {[dict exists $::pin_maps [list $name $cell]]} {
        set map [dict get $::pin_maps [list $name $cell]]
    } elseif {[dict exists $::pin_maps [list $cell $name]]} {
        set map {}
        foreach {kit library} [dict get $::pin_maps [list $cell $name]] {
            lappend map $library $kit
        }
    } else {
        replace_cell $instance $cell
        return
    }

    # Check the map against both masters
    set target [[ord::get_db] findMaster $cell]
    if {$target eq "NULL"} {
        error "no $cell in the database for $instance"
    }
    if {[signal_pins $master] ne [lsort [dict keys $map]]
            || [signal_pins $target] ne [lsort [dict values $map]]} {
        error "pin map {$map} does not fit $name ([signal_pins $master]) and $cell\
            ([signal_pins $target]) at $instance"
    }

    # Move every net to the new instance
    set nets {}
    foreach term [$inst getITerms] {
        set net [$term getNet]
        if {[[$term getMTerm] getSigType] eq "SIGNAL" && $net ne "NULL"} {
            lappend nets [dict get $map [[$term getMTerm] getName]] $net
            $term disconnect
        }
    }
    set module [$inst getModule]
    odb::dbInst_destroy $inst
    set inst [odb::dbInst_create $::block $target $instance]
    if {$module ne "NULL" && $module ne [$::block getTopModule]} { $module addInst $inst }
    foreach {pin net} $nets {
        [$inst findITerm $pin] connect $net
    }
}

# Exchange the nets on two input pins of one instance
proc exchange_pins {instance first second} {
    set inst [$::block findInst $instance]
    set term_a [$inst findITerm $first]
    set term_b [$inst findITerm $second]
    set net_a [$term_a getNet]
    set net_b [$term_b getNet]
    $term_a disconnect
    $term_b disconnect
    $term_a connect $net_b
    $term_b connect $net_a
}

# Try one library cell in place of each candidate, worst tt slack first. A cell whose inputs
# differ in speed is tried in its own pin order and then with the two given pins exchanged.
# A mux is given no pins, because exchanging A0 and A1 would invert S, and neither is
# gdi_f1_1, whose G and P are not interchangeable.
proc swap_all {masters cell {exchange {}}} {
    set orders [list {} ""]
    set slower "slower in its own pin order"
    if {[llength $exchange]} {
        lappend orders $exchange "[join $exchange " and "] exchanged"
        set slower "slower in either pin order"
    }
    foreach candidate [by_slack $masters] {
        lassign $candidate slack instance master
        set before [measure]
        remaster $instance $cell
        set done 0
        foreach {pins note} $orders {
            if {[llength $pins]} { exchange_pins $instance {*}$pins }
            set after [measure]
            if {![llength $pins]} { set first_after $after }
            if {[no_slower $before $after]} {
                record $instance $master $cell swap $before $after kept $note
                lappend ::kept $instance
                set done 1
                break
            }
        }
        if {!$done} {
            if {[llength $exchange]} { exchange_pins $instance {*}$exchange }
            remaster $instance $master
            record $instance $master $cell swap $before $first_after reverted $slower
        }
    }
}

swap_all $::env(IBS_NAND2_MASTERS) sg1_nand2_1 {A B}

# Kit nets drive both members of a pair
proc pair {instance pin net} {
    foreach member {F R} {
        [[$::block findInst $instance] findITerm "${pin}_${member}"] connect $net
    }
}

# Island nets join members of the same flavour
proc members {instance pin stage base} {
    foreach member {F R} {
        set net [$::block findNet "sg2_${base}_${stage}_[string tolower $member]"]
        [[$::block findInst $instance] findITerm "${pin}_${member}"] connect $net
    }
}

# Island of four sg2_nand2_1 in place of one XOR, X = !(!(A & n1) & !(B & n1)) with n1 = !(A & B)
proc build_island {xor} {
    set inst [$::block findInst $xor]
    set net_a [[$inst findITerm A] getNet]
    set net_b [[$inst findITerm B] getNet]
    set net_x [[$inst findITerm X] getNet]
    set cell [[ord::get_db] findMaster sg2_nand2_1]
    set base [string trim $xor _]
    set names {}
    foreach stage {n1 n2 n3 x} {
        set name "sg2_${base}_${stage}"
        odb::dbInst_create $::block $cell $name
        lappend names $name
    }
    lassign $names n1 n2 n3 nx
    foreach stage {n1 n2 n3} {
        foreach member {f r} {
            odb::dbNet_create $::block "sg2_${base}_${stage}_${member}"
        }
    }
    [$inst findITerm A] disconnect
    [$inst findITerm B] disconnect
    [$inst findITerm X] disconnect
    odb::dbInst_destroy $inst

    pair $n1 A $net_a
    pair $n1 B $net_b
    members $n1 Y n1 $base
    pair $n2 A $net_a
    members $n2 B n1 $base
    members $n2 Y n2 $base
    pair $n3 A $net_b
    members $n3 B n1 $base
    members $n3 Y n3 $base
    members $nx A n2 $base
    members $nx B n3 $base
    [[$::block findInst $nx] findITerm Y_F] connect $net_x
    return [list $names $net_a $net_b $net_x]
}

# Choose the island's output member that drives the kit net
proc move_output {last net from to} {
    set inst [$::block findInst $last]
    [$inst findITerm $from] disconnect
    [$inst findITerm $to] connect $net
}

proc remove_island {xor master island} {
    lassign $island names net_a net_b net_x
    set base [string trim $xor _]
    foreach name $names {
        set inst [$::block findInst $name]
        foreach term [$inst getITerms] {
            if {[$term isConnected]} { $term disconnect }
        }
        odb::dbInst_destroy $inst
    }
    foreach stage {n1 n2 n3} {
        foreach member {f r} {
            odb::dbNet_destroy [$::block findNet "sg2_${base}_${stage}_${member}"]
        }
    }
    set inst [odb::dbInst_create $::block [[ord::get_db] findMaster $master] $xor]
    [$inst findITerm A] connect $net_a
    [$inst findITerm B] connect $net_b
    [$inst findITerm X] connect $net_x
}

proc try_island {xor master} {
    set before [measure]
    set island [build_island $xor]
    set last [lindex [lindex $island 0] end]
    set net_x [lindex $island 3]
    set from_f [measure]
    move_output $last $net_x Y_F Y_R
    set from_r [measure]
    if {[no_slower $from_f $from_r]} {
        set after $from_r
        set member Y_R
    } else {
        move_output $last $net_x Y_R Y_F
        set after $from_f
        set member Y_F
    }
    return [list $before $after $island $member]
}

set xors [by_slack $::env(IBS_XOR2_MASTERS)]
if {[llength $xors] > 0} {
    lassign [lindex $xors 0] slack xor master
    lassign [try_island $xor $master] before after island member
    if {[no_slower $before $after]} {
        record $xor $master sg2_nand2_1 island $before $after kept "output from $member"
        lappend kept {*}[lindex $island 0]
    } else {
        remove_island $xor $master $island
        record $xor $master sg2_nand2_1 island $before $after reverted "slower with either output member"
    }
}

# Whether every path through each instance's output keeps positive slack at both corners
proc positive {instances} {
    foreach instance $instances {
        set pin [get_pins -of_objects [get_cells $instance] -filter "direction==output"]
        foreach corner {tt ss} {
            foreach path [find_timing_paths -corner $corner -through $pin -path_delay max] {
                if {[get_property $path slack] <= 0} { return 0 }
            }
        }
    }
    return 1
}

# Place a library cell that no swap kept once, at the candidate with the most slack where its
# own path keeps positive slack. attempt puts it in and returns {before after instances note};
# undo takes it out again.
proc place_once {masters cell attempt undo} {
    foreach instance $::kept {
        if {[get_property [get_cells $instance] ref_name] eq $cell} { return }
    }
    foreach candidate [lreverse [by_slack $masters]] {
        lassign $candidate slack instance master
        lassign [{*}$attempt $instance $master] before after instances note
        if {[positive [list [lindex $instances end]]]} {
            record $instance $master $cell placement $before $after kept \
                [string trimright "placed once with positive slack, $note" ", "]
            lappend ::kept {*}$instances
            return
        }
        {*}$undo $instance $master
        record $instance $master $cell placement $before $after reverted "no positive slack"
    }
}

proc attempt_swap {cell instance master} {
    set before [measure]
    remaster $instance $cell
    return [list $before [measure] [list $instance] ""]
}

proc undo_swap {instance master} {
    remaster $instance $master
}

proc attempt_island {xor master} {
    lassign [try_island $xor $master] before after island member
    set ::islands($xor) $island
    return [list $before $after [lindex $island 0] "output from $member"]
}

proc undo_island {xor master} {
    remove_island $xor $master $::islands($xor)
}

# Place the island before the XOR swaps take every xor2_1
place_once $::env(IBS_XOR2_MASTERS) sg2_nand2_1 attempt_island undo_island

swap_all $::env(IBS_XOR2_MASTERS) ptl_xor2_1 {A B}
swap_all $::env(IBS_MUX2_MASTERS) tgmux2_1
swap_all [dict keys $::env(IBS_GDI_PINS)] gdi_f1_1
place_once $::env(IBS_NAND2_MASTERS) sg1_nand2_1 {attempt_swap sg1_nand2_1} undo_swap
place_once $::env(IBS_XOR2_MASTERS) ptl_xor2_1 {attempt_swap ptl_xor2_1} undo_swap
place_once $::env(IBS_MUX2_MASTERS) tgmux2_1 {attempt_swap tgmux2_1} undo_swap
place_once [dict keys $::env(IBS_GDI_PINS)] gdi_f1_1 {attempt_swap gdi_f1_1} undo_swap


# Keep the flow's repair away from library instances
foreach instance $kept {
    set_dont_touch [get_cells $instance]
}

# Worst tt path through the first kept sg1_nand2_1, for the Liberty cross-check
foreach instance $kept {
    if {[get_property [get_cells $instance] ref_name] eq "sg1_nand2_1"} {
        report_checks -corner tt -path_delay max -through [get_pins $instance/Y] \
            -fields {slew cap input_pins} -digits 6 > $::env(IBS_PATH_REPORT)
        break
    }
}

set final [measure]
write_db $::env(IBS_OUT_ODB)
write_verilog $::env(IBS_OUT_VERILOG)

set kept_json {}
foreach instance $kept {
    lappend kept_json [json::write object \
        instance [json::write string $instance] \
        cell [json::write string [get_property [get_cells $instance] ref_name]]]
}
set handle [open $::env(IBS_RECORD) w]
puts $handle [json::write object \
    candidates [json::write array {*}$records] \
    kept [json::write array {*}$kept_json] \
    final [corner_json $final]]
close $handle
puts "swap: [llength $records] candidates, [llength $kept] library instances kept"
