# Write the GDS and LEF views of one cell
set cell $::env(IBSPLITVT_CELL)
set build $::env(IBSPLITVT_BUILD)

# Load the generated layout
addpath $build/mag
load $cell -silent
select top cell

# Write both views
gds write $build/gds/$cell.gds
lef write $build/lef/$cell.lef
puts "ibsplitvt: wrote $cell.gds and $cell.lef"
quit -noprompt
