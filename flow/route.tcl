# drawn metal under the pins
#
# The router ends each wire at the first access point inside a pin, which on the left edge's met3 pins lies
# 60 nm past the pin's centre, where the GDS label goes. The label then sat on pin metal alone and LVS found
# the ports open, so each pin's whole length is added to its net's routing.
foreach bterm [[ord::get_db_block] getBTerms] {
  set net [$bterm getNet]
  if { [$net isSpecial] } {
    continue
  }
  set encoder [odb::dbWireEncoder]
  $encoder append [$net getWire]
  foreach pin [$bterm getBPins] {
    foreach box [$pin getBoxes] {
      set x [expr { ([$box xMin] + [$box xMax]) / 2 }]
      set y [expr { ([$box yMin] + [$box yMax]) / 2 }]
      $encoder newPath [$box getTechLayer] ROUTED
      if { [$box getDX] > [$box getDY] } {
        $encoder addPoint [$box xMin] $y 0
        $encoder addPoint [$box xMax] $y 0
      } else {
        $encoder addPoint $x [$box yMin] 0
        $encoder addPoint $x [$box yMax] 0
      }
    }
  }
  $encoder end
}
