# One corner's timing on the final database: only that corner's Liberty, the committed SDC, the flow's parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

# OpenSTA's levelizer breaks loops before it applies set_disable_timing, at arcs of its own choosing, which then
# go untimed (access into active among them). So for this session the pins whose arcs the SDC disables to cut the
# loops leave the netlist, and their input capacitance goes on the output port that each of their nets drives.
set loop_cuts {u_active C wd u_active D wdb u_latch_open B pre_n}
foreach {name pin port} $loop_cuts {
  set inst [[ord::get_db_block] findInst $name]
  set iterm [$inst findITerm $pin]
  if { [[$iterm getNet] getName] ne $port } {
    error "loop cut: $name/$pin is not on $port"
  }
  $inst setDoNotTouch 0
  $iterm disconnect
}
read_sdc $::env(FLOW_DIR)/constraint.sdc
foreach {name pin port} $loop_cuts {
  set capacitance [get_property [get_lib_pins */[[[[ord::get_db_block] findInst $name] getMaster] getName]/$pin] capacitance]
  set_load -wire_load $capacitance [get_ports $port]
}
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "corner $::env(FLOW_CORNER)"
check_setup -verbose
sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
puts $disabled
puts "flow_figure loop_cut_arcs [regexp -all -line {\mloop$} $disabled]"

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pin} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pin} -digits 3
report_checks -path_delay max -group_path_count 40 -format end
report_checks -path_delay min -group_path_count 40 -format end

# The request latches' borrowing: one path to each latch's D, for the margin to its borrowing limit
set request_d [get_pins {u_en_latch/D u_we_latch/D u_din_latch/D row_latch*/D col_latch*/D}]
puts "flow_borrow_report_begin"
report_checks -path_delay max -to $request_d -group_path_count 100 -endpoint_path_count 1 -digits 3
puts "flow_borrow_report_end"

# A design with no timed path reports about 1e30, which the caller refuses.
puts "flow_figure setup [worst_slack -max]"
puts "flow_figure hold [worst_slack -min]"
