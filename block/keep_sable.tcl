# Keep SABLE instances

# Mark every SABLE instance dont_touch, because the floorplan step removes dead logic,
# which takes the decap (it drives no net), and the spare gates must keep their
# masters through resizing.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sable_* [[$inst getMaster] getName]] } {
    set_dont_touch [$inst getName]
  }
}
