# Place the spare macro

# Put the macro's lower-left corner on the core's, in R0. Its left and bottom
# edges then meet the core's edges, so the rows beside it are cut on one side
# only and no row piece shorter than the tap distance is left.
set block [ord::get_db_block]
set core [$block getCoreArea]
set units [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "sable_spare" } {
    set x [expr { double([$core xMin]) / $units }]
    set y [expr { double([$core yMin]) / $units }]
    place_macro -macro_name [$inst getName] -location [list $x $y] -orientation R0
    puts "place_spare: [$inst getName] at ($x, $y) um, R0"
  }
}
