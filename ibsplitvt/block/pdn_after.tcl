# Rows and supplies after pdngen

# Restore the double-height rows
set block [ord::get_db_block]
foreach row $::double_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "rows: [llength $::double_rows] double-height rows back"

# Clear dont_touch while global_connect runs, because global_connect skips dont_touch
# instances.
set held {}
foreach inst [$block getInsts] {
    if {[$inst isDoNotTouch]} {
        $inst setDoNotTouch 0
        lappend held $inst
    }
}
global_connect
foreach inst $held {
    $inst setDoNotTouch 1
}
puts "supplies: [llength $held] dont_touch instances tied to the global nets"
