# Before floorplan: supplies connected, wide nets split, kept cells frozen
source $::env(FLOW_DIR)/keep.tcl
# global_connect skips dont_touch cells (ODB-0383), so the kept cells get their supplies now.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
split_wide_nets
freeze_kept
