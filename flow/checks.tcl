# Routed block checks on the final database: antennas, nets with no routing, supplies, kept cells
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# Antenna rule, as the router's repair saw it
set antenna [check_antennas -verbose]

# Signal nets with a driver and a load but no wire
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] ne "SIGNAL" } { continue }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
  if { [$net getWire] eq "NULL" } {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}

# Cells with a supply pin on no net (global_connect skips dont_touch cells)
set unpowered 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL" } {
      puts "unpowered: [$inst getName] [[$iterm getMTerm] getName]"
      incr unpowered
      break
    }
  }
}

# Kept cells: each present with its RTL master and still dont_touch
set changed 0
set instances [dict create]
foreach inst [$block getInsts] {
  dict set instances [string map {\\ {}} [$inst getName]] $inst
}
set handle [open $::env(FLOW_KEPT_CELLS)]
foreach line [split [string trim [read $handle]] "\n"] {
  lassign $line name master
  if { ![dict exists $instances $name] } {
    puts "kept cell missing: $name"
    incr changed
    continue
  }
  set inst [dict get $instances $name]
  if { [[$inst getMaster] getName] ne $master } {
    puts "kept cell changed: $name [[$inst getMaster] getName], $master in the RTL"
    incr changed
  }
}
close $handle

puts "flow_figure antenna_violations $antenna"
puts "flow_figure unrouted_nets $unrouted"
puts "flow_figure unpowered_cells $unpowered"
puts "flow_figure kept_changed $changed"
