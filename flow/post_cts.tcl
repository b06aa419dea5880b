# The output budgets count from the mean register arrival, which exists only once the tree is built.
set ::clock_tree_built 1
source $::env(RH_CAL_SDC)

# GATES ON THE CLOCK PIN
# The tree puts two levels of buffers ahead of the trk and trk_r gates, which only delay the hold edge
# at the main gate (3 ns from the port in all). Take them out so that the gates hang on clk itself.
set tree {}
foreach port {trk trk_r} {
  set net [get_nets -of_objects [get_pins [clock_gate $port]/A]]
  while {[set driver [get_pins -quiet -of_objects $net -filter "direction == output"]] ne ""} {
    set cell [get_cells -of_objects $driver]
    if {![string match *_buf_* [get_property $cell ref_name]]} {
      error "the clock to $port passes [get_full_name $cell], not a buffer"
    }
    lappend tree [get_full_name $cell]
    set net [get_nets -of_objects [get_pins [get_full_name $cell]/A]]
  }
}
set tree [lsort -unique $tree]
# remove_buffers with no names removes every buffer.
if {[llength $tree]} {
  remove_buffers {*}$tree
}

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
