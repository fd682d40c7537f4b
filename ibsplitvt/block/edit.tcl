# Netlist edits
package require json::write

# Load the gdi_f1_1 pin maps
set pin_maps [dict create]
foreach {master map} $::env(IBS_GDI_PINS) {
    dict set pin_maps [list $master gdi_f1_1] $map
}

proc signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} { lappend pins [$mterm getName] }
    }
    return [lsort $pins]
}

proc input_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL" && [$mterm getIoType] eq "INPUT"} {
            lappend pins [$mterm getName]
        }
    }
    return [lsort $pins]
}

proc output_pin {instance} {
    set pin [get_pins -of_objects [get_cells $instance] -filter "direction==output"]
    if {[llength $pin] != 1} {
        error "$instance has [llength $pin] output pins, not one"
    }
    return $pin
}

proc master_of {instance} {
    return [[[$::block findInst $instance] getMaster] getName]
}

# Map pins between two masters
proc pin_map {from to} {
    if {[dict exists $::pin_maps [list $from $to]]} {
        return [dict get $::pin_maps [list $from $to]]
    }
    if {[dict exists $::pin_maps [list $to $from]]} {
        set map {}
        foreach {kit library} [dict get $::pin_maps [list $to $from]] {
            lappend map $library $kit
        }
        return $map
    }
    set map {}
    foreach pin [signal_pins [[ord::get_db] findMaster $from]] {
        lappend map $pin $pin
    }
    return $map
}

# Recreate an instance as another cell
proc rebuild {instance cell map} {
    set inst [$::block findInst $instance]
    if {$inst eq "NULL"} {
        error "no instance $instance"
    }
    set master [$inst getMaster]
    set target [[ord::get_db] findMaster $cell]
    if {$target eq "NULL"} {
        error "no $cell in the database for $instance"
    }
    if {[signal_pins $master] ne [lsort [dict keys $map]]
            || [signal_pins $target] ne [lsort [dict values $map]]} {
        error "pin map {$map} does not fit [$master getName] ([signal_pins $master]) and\
            $cell ([signal_pins $target]) at $instance"
    }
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
    expect_master $instance $cell
}

# Change the master in place where both masters name their pins alike. replace_cell keeps
# the pins and their parasitics, but the master is read back, because replace_cell can
# return without making the change.
proc replace {instance cell} {
    replace_cell $instance $cell
    expect_master $instance $cell
}

# Swap masters and return SPEF moves
proc change_cell {instance from to} {
    set map [pin_map $from $to]
    set moves {}
    foreach {old new} $map {
        if {$old ne $new} { lappend moves "$instance $old $instance:$new" }
    }
    if {[llength $moves]} {
        rebuild $instance $to $map
    } else {
        replace $instance $to
    }
    return $moves
}

proc expect_master {instance cell} {
    set now [master_of $instance]
    if {$now ne $cell} {
        error "$instance is still $now after the change to $cell"
    }
}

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

# Trace an input back past buffers
proc logic_source {instance pin} {
    set term [[$::block findInst $instance] findITerm $pin]
    for {set count 0} {$count < 50} {incr count} {
        set net [$term getNet]
        if {$net eq "NULL"} {
            return "unconnected"
        }
        foreach bterm [$net getBTerms] {
            if {[$bterm getIoType] eq "INPUT"} { return "port [$bterm getName]" }
        }
        set driver ""
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} { set driver $iterm }
        }
        if {$driver eq ""} {
            return "undriven [$net getName]"
        }
        set owner [[$driver getInst] getName]
        set cell [get_lib_cells -quiet -of_objects [get_cells $owner]]
        if {[llength $cell] == 0 || ![get_property [lindex $cell 0] is_buffer]} {
            return "$owner/[[$driver getMTerm] getName]"
        }
        set term ""
        foreach iterm [[$driver getInst] getITerms] {
            if {[$iterm isInputSignal]} { set term $iterm }
        }
    }
    error "no source within 50 buffers of $instance/$pin"
}

# Name the island cells
proc island_names {xor} {
    set base [string map {/ _} [string trim $xor _]]
    return [list "sg2_${base}_n1" "sg2_${base}_n2" "sg2_${base}_n3" "sg2_${base}_x"]
}

proc island_net {xor stage member} {
    set base [string map {/ _} [string trim $xor _]]
    return "sg2_${base}_${stage}_${member}"
}

# Build four sg2_nand2_1 in place of one XOR, X = !(!(A & n1) & !(B & n1)) with
# n1 = !(A & B). Kit nets drive both members of each input pair, island nets join members of
# one flavour, and member selects the output that drives the XOR's net.
proc build_island {xor member} {
    set inst [$::block findInst $xor]
    set net_a [[$inst findITerm A] getNet]
    set net_b [[$inst findITerm B] getNet]
    set net_x [[$inst findITerm X] getNet]
    set module [$inst getModule]
    set cell [[ord::get_db] findMaster sg2_nand2_1]
    foreach term {A B X} { [$inst findITerm $term] disconnect }
    odb::dbInst_destroy $inst

    lassign [island_names $xor] n1 n2 n3 nx
    foreach name [list $n1 $n2 $n3 $nx] {
        set made [odb::dbInst_create $::block $cell $name]
        if {$module ne "NULL" && $module ne [$::block getTopModule]} { $module addInst $made }
    }
    foreach stage {n1 n2 n3} {
        foreach flavour {f r} {
            odb::dbNet_create $::block [island_net $xor $stage $flavour]
        }
    }
    foreach {name pin net} [list $n1 A $net_a $n1 B $net_b $n2 A $net_a $n3 A $net_b] {
        foreach flavour {F R} {
            [[$::block findInst $name] findITerm "${pin}_${flavour}"] connect $net
        }
    }
    foreach {name pin stage} [list $n1 Y n1 $n2 B n1 $n2 Y n2 $n3 B n1 $n3 Y n3 \
                                  $nx A n2 $nx B n3] {
        foreach flavour {F R} {
            set net [$::block findNet [island_net $xor $stage [string tolower $flavour]]]
            [[$::block findInst $name] findITerm "${pin}_${flavour}"] connect $net
        }
    }
    [[$::block findInst $nx] findITerm $member] connect $net_x
}

# List SPEF moves onto an island
proc island_moves {xor member} {
    lassign [island_names $xor] n1 n2 n3 nx
    return [list \
        "$xor A $n1:A_F $n1:A_R $n2:A_F $n2:A_R" \
        "$xor B $n1:B_F $n1:B_R $n3:A_F $n3:A_R" \
        "$xor X $nx:$member"]
}

# Restore the XOR from an island
proc remove_island {xor master} {
    lassign [island_names $xor] n1 n2 n3 nx
    set first [$::block findInst $n1]
    set net_a [[$first findITerm A_F] getNet]
    set net_b [[$first findITerm B_F] getNet]
    set last [$::block findInst $nx]
    set net_x [[$last findITerm Y_F] getNet]
    if {$net_x eq "NULL"} { set net_x [[$last findITerm Y_R] getNet] }
    set module [$first getModule]
    foreach name [list $n1 $n2 $n3 $nx] {
        set inst [$::block findInst $name]
        foreach term [$inst getITerms] {
            if {[$term isConnected]} { $term disconnect }
        }
        odb::dbInst_destroy $inst
    }
    foreach stage {n1 n2 n3} {
        foreach flavour {f r} {
            odb::dbNet_destroy [$::block findNet [island_net $xor $stage $flavour]]
        }
    }
    set inst [odb::dbInst_create $::block [[ord::get_db] findMaster $master] $xor]
    if {$module ne "NULL" && $module ne [$::block getTopModule]} { $module addInst $inst }
    [$inst findITerm A] connect $net_a
    [$inst findITerm B] connect $net_b
    [$inst findITerm X] connect $net_x
}

# Read the kept swaps
proc read_kept {path} {
    package require json
    set handle [open $path]
    set kept [json::json2dict [read $handle]]
    close $handle
    return $kept
}

# Encode a flat dict as JSON
proc string_object {values} {
    set items {}
    foreach {key value} $values {
        lappend items $key [json::write string $value]
    }
    return [json::write object {*}$items]
}
