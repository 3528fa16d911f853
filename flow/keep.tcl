# Kept interlock cells through the flow: list, freeze and release
# The list holds the RTL's (* keep *) instances and their masters, written by flow/flow.py.

# Kept instances of the block, checked against the list
proc kept_instances { } {
  set instances [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set instances [string map {\\ {}} [$inst getName]] $inst
  }
  set handle [open $::env(FLOW_KEPT_CELLS)]
  set kept {}
  foreach line [split [string trim [read $handle]] "\n"] {
    lassign $line name master
    if { ![dict exists $instances $name] } {
      error "keep: $name missing"
    }
    set inst [dict get $instances $name]
    if { [[$inst getMaster] getName] ne $master } {
      error "keep: $name is [[$inst getMaster] getName], $master in the RTL"
    }
    lappend kept $inst
  }
  close $handle
  if { [llength $kept] == 0 } {
    error "keep: no kept cells in $::env(FLOW_KEPT_CELLS)"
  }
  return $kept
}

# dont_touch: no resizing, removal, pin swap or cloning by the resizer
proc freeze_kept { } {
  set kept [kept_instances]
  foreach inst $kept {
    set_dont_touch [sta::find_instance [$inst getName]]
  }
  puts "keep: [llength $kept] instances dont_touch"
}

# Released for the tree builder, which reconnects sink pins (dont_touch forbids it, ODB-0370), and for hold
# buffers in front of kept pins; neither resizes a cell, and freeze_kept checks every master again.
proc release_kept { } {
  set kept [kept_instances]
  foreach inst $kept {
    unset_dont_touch [sta::find_instance [$inst getName]]
  }
  puts "keep: [llength $kept] instances released"
}

# The resizer can't put a buffer in front of a dont_touch pin (ODB-1211, then RSZ-3006 stops the placer),
# so signal nets over Liberty's fanout limit of 8 are split before the cells are frozen. Clock nets,
# those into a register's CLK or a latch's GATE, are left to the tree builder.
proc split_wide_nets { } {
  set max_loads 7
  set split 0
  foreach net [[ord::get_db_block] getNets] {
    if { [$net getSigType] ne "SIGNAL" } { continue }
    set loads {}
    set clock 0
    foreach iterm [$net getITerms] {
      if { ![$iterm isInputSignal] } { continue }
      lappend loads [sta::find_pin [$iterm getName]]
      if { [[$iterm getMTerm] getName] in {CLK GATE} } { set clock 1 }
    }
    set count [llength $loads]
    if { $count <= 8 || $clock } { continue }
    set sta_net [sta::find_net [$net getName]]
    for { set first 0 } { $first < $count } { incr first $max_loads } {
      incr split
      insert_buffer -buffer_cell sg13g2_buf_4 -net $sta_net \
        -load_pins [lrange $loads $first [expr {$first + $max_loads - 1}]] \
        -buffer_name fanout_split_$split -net_name fanout_split_net_$split
    }
    puts "keep: split [$net getName], $count loads"
  }
}
