# Before the clock tree: kept cells released, clock held out of the access logic
source $::env(FLOW_DIR)/keep.tcl
release_kept
# Through clock_take the clock becomes data (access): without the cut the tree builder takes access and the
# interlock nets behind it for clock nets and buffers them. The arc is timed again after the tree.
set_disable_timing -from B_N -to Y [get_cells u_clock_take]
