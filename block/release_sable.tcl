# Release SABLE instances for the supply connection

# Clear dont_touch before the power grid step, because global_connect skips
# instances marked dont_touch and would leave their supply pins open.
# keep_sable.tcl marks them again after the step.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sable_* [[$inst getMaster] getName]] } {
    unset_dont_touch [$inst getName]
  }
}
