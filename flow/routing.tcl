# Routing checks on the final layout

read_db $::env(ROUTING_ODB)
set block [ord::get_db_block]

# Count antenna violations
set antenna_nets [check_antennas]

# Count signal nets left unrouted
# A net with a pin that has no access point counts as unrouted. Detailed routing reuses the
# access points found before global routing, so a cell added later would not be reached.
set signal_nets 0
set unrouted_nets 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set iterms [$net getITerms]
  if {[llength $iterms] + [llength [$net getBTerms]] < 2} {
    continue
  }
  incr signal_nets
  set reached [expr {[$net getWire] ne "NULL"}]
  foreach iterm $iterms {
    if {[llength [$iterm getPrefAccessPoints]] == 0} {
      set reached 0
    }
  }
  if {!$reached} {
    incr unrouted_nets
  }
}

# Count logic cells and their area, without fill and tap cells
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

# Print the counts
puts "signal_nets = $signal_nets"
puts "antenna_nets = $antenna_nets"
puts "unrouted_nets = $unrouted_nets"
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
