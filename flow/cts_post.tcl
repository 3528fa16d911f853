# After the clock tree: clock_take timed again, then the timing repair that SKIP_CTS_REPAIR_TIMING held back,
# setup with the kept cells frozen and hold in front of them
source $::env(FLOW_DIR)/keep.tcl
unset_disable_timing -from B_N -to Y [get_cells u_clock_take]
freeze_kept
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper -setup

# The request ports drive the kept latches' D pins, where dont_touch forbids a hold buffer; hold is
# repaired while they are released, and freeze_kept fails the step if a kept cell changed meanwhile.
# The latches borrow time, so their D pins show a setup slack of 0 that a hold buffer would only
# move into the borrow: the repair may ignore setup there.
release_kept
repair_timing_helper -hold -allow_setup_violations
freeze_kept

detailed_placement
check_placement -verbose
