# The routed logic's database (6_final.odb of the flow) in OpenROAD, for the flow bench
# (benches/flow/bench.py).  Environment: FLOW_ODB.  Prints, each as "R key value":
#   antenna      nets that break the antenna rule (check_antennas on the routed wires)
#   unrouted     signal nets with two or more pins and no routed wire
#   cells        instances of logic cells (fillers left out: they carry no function)
#   fillers      filler instances
#   cell_area_um2 the logic cells' area; core_area_um2 the core's area; die_area_um2
# and "R done 1" last.
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

set antenna [check_antennas -verbose]
puts "R antenna $antenna"

set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} { continue }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
puts "R unrouted $unrouted"

set cells 0
set fillers 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} { incr fillers; continue }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "R cells $cells"
puts "R fillers $fillers"
puts "R cell_area_um2 [format %.1f $area]"
set core [$block getCoreArea]
puts "R core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
set die [$block getDieArea]
puts "R die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
puts "R done 1"
