read_db $::env(RESULTS_DIR)/6_final.odb

set antenna_nets [check_antennas]
if { ![string is integer -strict $antenna_nets] } {
  error "check_antennas returned '$antenna_nets'"
}
puts "antenna_violations = $antenna_nets"

# fill cells left out of the count and area
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] }]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f [expr { $area / $dbu / $dbu }]]"
