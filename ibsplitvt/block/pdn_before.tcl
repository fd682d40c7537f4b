# Rows before pdngen

# Set the double-height rows aside for pdngen, which takes a row's orientation as the
# polarity of its bottom and top rails. A double-height row has VGND on both, so pdngen
# would lay VPWR followpins over VGND rails.
set ::double_rows {}
foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] ne $::env(PLACE_SITE)} {
        lassign [$row getOrigin] x y
        lappend ::double_rows [list [$row getName] [$row getSite] $x $y [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
}
puts "rows: [llength $::double_rows] double-height rows set aside for pdngen"
