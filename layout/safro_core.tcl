# safro_core: the rail below, the ring, shifter and driver in a row above it, the detector, straight wires between

foreach block {safro_rail safro_ring safro_shifter safro_driver safro_detect} {
    addpath ../$block
}
load safro_core
source ../safro_ring/safro_ring_ports.tcl

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# via1 and via2 centred on a point, metal stretched along y for the directional enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a row of vias along x, for the supply straps
proc via1_row {x1 x2 y} {
    for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3} {set x [expr {$x + 0.6}]} { via1 $x $y }
}

proc via2_row {x1 x2 y} {
    for {set x [expr {$x1 + 0.35}]} {$x <= $x2 - 0.35} {set x [expr {$x + 0.7}]} { via2 $x $y }
}

# Every label and port is also written to safro_core_ports.tcl, so that the top can name the same nets in
# its own cell and wire to the ports.
set labels {}

proc label_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    lappend ::labels [list $name $layer $x1 $y1 $x2 $y2]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    lappend ::labels [list $name $layer $x1 $y1 $x2 $y2]
}

# blocks
# The shifter's input sits level with P5's track, and the driver's input level with the
# shifter's output, so both signal wires are straight.
set y_p5 19.575
set x_shifter 19.9
set y_shifter [expr {$y_p5 - 3.0}]
set shifter_width 9.0
set x_driver [expr {$x_shifter + $shifter_width + 1.5}]
set y_driver [expr {$y_shifter + 4.43 - 3.8}]
# the driver's outline and its output track
set driver_width 12.48
set driver_height 10.5
place safro_ring 0 0
place safro_shifter $x_shifter $y_shifter
place safro_driver $x_driver $y_driver

# The rail's ports all sit on its top edge, with VRING under the ring's left end.
set y_rail_top -8.0
set x_rail -17.7
place safro_rail $x_rail [expr {$y_rail_top - 97.4}]

# P5 along its own track to the shifter
# The vias land on the shifter's own input stub.
set x_p5 [expr {$x_shifter + 0.15}]
rect metal3 12.07 [expr {$y_p5 - 0.17}] [expr {$x_p5 + 0.19}] [expr {$y_p5 + 0.17}]
via2 $x_p5 $y_p5
via1 $x_p5 $y_p5

# shifter output to the driver
set y_shifted [expr {$y_shifter + 4.43}]
set x_turn [expr {$x_driver - 0.6}]
rect metal2 [expr {$x_shifter + $shifter_width - 0.3}] [expr {$y_shifted - 0.13}] [expr {$x_turn + 0.13}] [expr {$y_shifted + 0.13}]
via1 $x_turn $y_shifted
rect metal1 [expr {$x_turn - 0.13}] [expr {$y_shifted - 0.145}] [expr {$x_driver + 0.3}] [expr {$y_shifted + 0.145}]
label_net shifted metal2 [expr {$x_shifter + $shifter_width + 0.1}] [expr {$y_shifted - 0.13}] [expr {$x_shifter + $shifter_width + 0.6}] [expr {$y_shifted + 0.13}]

# OUT to the right edge, in met3 over the VDD drop
set y_out [expr {$y_driver + 4.9}]
set x_edge_right [expr {$x_driver + $driver_width + 3.0}]
via2 [expr {$x_driver + $driver_width - 0.15}] $y_out
rect metal3 [expr {$x_driver + $driver_width - 0.34}] [expr {$y_out - 0.17}] $x_edge_right [expr {$y_out + 0.17}]

# VC from the ring's left edge to the left edge
set x_edge_left $x_rail
set y_vc $ring_y_vc
rect metal3 $x_edge_left [expr {$y_vc - 0.17}] 0.725 [expr {$y_vc + 0.17}]

# VDD from the shifter and driver rails up to a bus over the driver
# The bus clears the driver's CLK and GATE pins on its top edge.
set y_vdd_bus 29.0
set x_vdd_drop [expr {$x_edge_right - 1.5}]
set x_vdd [expr {$x_shifter + 7.0}]
rect metal2 $x_vdd [expr {$y_shifter + 6.02}] [expr {$x_vdd + 0.8}] [expr {$y_vdd_bus + 0.8}]
via1_row $x_vdd [expr {$x_vdd + 0.8}] [expr {$y_shifter + 6.26}]
rect metal2 [expr {$x_driver + 4.0}] [expr {$y_driver + $driver_height - 0.48}] [expr {$x_driver + 4.8}] [expr {$y_vdd_bus + 0.8}]
via1_row [expr {$x_driver + 4.0}] [expr {$x_driver + 4.8}] [expr {$y_driver + $driver_height - 0.24}]
rect metal2 $x_vdd $y_vdd_bus $x_vdd_drop [expr {$y_vdd_bus + 0.8}]

# VDD from the rail in met4 above its top edge, then up the right side in met2
set y_vdd_run [expr {$y_rail_top + 1.5}]
set x_vdd_rail [expr {$x_rail + 11.2}]
rect metal2 [expr {$x_vdd_rail - 1.0}] [expr {$y_rail_top - 1.0}] [expr {$x_vdd_rail + 1.0}] [expr {$y_vdd_run + 0.5}]
foreach x [list $x_vdd_rail [expr {$x_vdd_drop - 0.5}]] {
    via2_row [expr {$x - 0.7}] [expr {$x + 0.7}] $y_vdd_run
    via3 [expr {$x - 0.25}] $y_vdd_run
    via3 [expr {$x + 0.25}] $y_vdd_run
}
rect metal3 [expr {$x_vdd_rail - 0.7}] [expr {$y_vdd_run - 0.3}] [expr {$x_vdd_rail + 0.7}] [expr {$y_vdd_run + 0.3}]
rect metal3 [expr {$x_vdd_drop - 1.2}] [expr {$y_vdd_run - 0.3}] [expr {$x_vdd_drop + 0.2}] [expr {$y_vdd_run + 0.3}]
rect metal4 [expr {$x_vdd_rail - 0.7}] [expr {$y_vdd_run - 0.5}] [expr {$x_vdd_drop + 0.2}] [expr {$y_vdd_run + 0.5}]
rect metal2 [expr {$x_vdd_drop - 1.0}] [expr {$y_vdd_run - 0.5}] $x_vdd_drop [expr {$y_vdd_bus + 0.8}]

# VSS bus under the row, strapped to each block's ground rail
set y_vss_bus -4.0
rect metal2 0.7 $y_vss_bus [expr {$x_driver + 2.0}] [expr {$y_vss_bus + 1.0}]
rect metal1 1.0 [expr {$y_vss_bus + 0.1}] 18.6 [expr {$ring_y_vss + 0.05}]
via1_row 1.0 18.6 [expr {$y_vss_bus + 0.5}]
rect metal2 [expr {$x_shifter + 0.6}] $y_vss_bus [expr {$x_shifter + 1.6}] [expr {$y_shifter + 0.44}]
via1_row [expr {$x_shifter + 0.6}] [expr {$x_shifter + 1.6}] [expr {$y_shifter + 0.24}]
rect metal2 [expr {$x_driver + 1.0}] $y_vss_bus [expr {$x_driver + 2.0}] [expr {$y_driver + 0.44}]
via1_row [expr {$x_driver + 1.0}] [expr {$x_driver + 2.0}] [expr {$y_driver + 0.24}]

# the rail's ground up to the bus
set x_vss_rail [expr {$x_rail + 30.4}]
rect metal3 [expr {$x_vss_rail - 1.5}] [expr {$y_rail_top - 1.0}] [expr {$x_vss_rail + 1.5}] [expr {$y_vss_bus + 1.0}]
via2_row [expr {$x_vss_rail - 1.5}] [expr {$x_vss_rail + 1.5}] [expr {$y_vss_bus + 0.5}]

# VRING into the ring's left end, and over the ring to the shifter
set x_vring -3.0
set y_vring_top 41.0
rect metal2 [expr {$x_vring - 0.5}] 25.71 2.73 26.09
rect metal2 [expr {$x_vring - 0.5}] [expr {$y_rail_top - 1.0}] [expr {$x_vring + 0.5}] [expr {$y_vring_top + 0.5}]
set x_drop [expr {$x_shifter + 0.5}]
rect metal2 [expr {$x_vring - 0.5}] [expr {$y_vring_top - 0.5}] [expr {$x_drop + 0.2}] [expr {$y_vring_top + 0.5}]
rect metal2 [expr {$x_drop - 0.2}] [expr {$y_shifter + 6.26}] [expr {$x_drop + 0.2}] [expr {$y_vring_top + 0.5}]
via1 $x_drop [expr {$y_shifter + 6.26}]
label_net vring metal2 [expr {$x_vring - 0.5}] 30.0 [expr {$x_vring + 0.5}] 31.0

# the follower's gate, under its flat name
set x_gate [expr {$x_rail + 3.65}]
label_net xrail_vg metal2 [expr {$x_gate - 0.25}] [expr {$y_rail_top - 1.0}] [expr {$x_gate + 0.25}] $y_rail_top

# the reference
set x_vref [expr {$x_rail + 1.8}]
rect metal2 [expr {$x_vref - 0.5}] [expr {$y_rail_top - 1.0}] [expr {$x_vref + 0.5}] [expr {$y_rail_top + 2.0}]

# The detector sits left of the ring, between the rail and VC's track. Its VSS rail runs in met1 under the ring to
# the VSS bus, its VDD comes up a met2 column from the rail's met4 run, and VRING reaches it in met3.
set x_detect -15.0
set y_detect -4.5
set detect_width 9.96
set detect_height 11.39
place safro_detect $x_detect $y_detect
set x_detect_right [expr {$x_detect + $detect_width}]

rect metal1 $x_detect_right $y_detect 1.6 [expr {$y_detect + 0.43}]
rect metal1 1.0 $y_detect 1.6 [expr {$y_vss_bus + 0.5}]
via1 1.3 [expr {$y_vss_bus + 0.5}]

set x_detect_vdd [expr {$x_detect_right + 0.5}]
set y_detect_top [expr {$y_detect + $detect_height}]
rect metal2 [expr {$x_detect_vdd - 0.3}] [expr {$y_vdd_run - 0.5}] [expr {$x_detect_vdd + 0.3}] [expr {$y_detect_top - 0.1}]
via2 $x_detect_vdd $y_vdd_run
via3 $x_detect_vdd $y_vdd_run
rect metal3 [expr {$x_detect_vdd - 0.3}] [expr {$y_vdd_run - 0.3}] [expr {$x_detect_vdd + 0.3}] [expr {$y_vdd_run + 0.3}]
rect metal1 [expr {$x_detect_right - 0.1}] [expr {$y_detect_top - 0.39}] [expr {$x_detect_vdd + 0.3}] $y_detect_top
via1 $x_detect_vdd [expr {$y_detect_top - 0.3}]

set y_detect_vring [expr {$y_detect + 7.715}]
set x_detect_vring [expr {$x_detect - 0.35}]
rect metal2 [expr {$x_detect_vring - 0.25}] [expr {$y_detect_vring - 0.2}] [expr {$x_detect + 0.1}] [expr {$y_detect_vring + 0.2}]
via2 $x_detect_vring $y_detect_vring
via2 $x_vring $y_detect_vring
rect metal3 [expr {$x_detect_vring - 0.19}] [expr {$y_detect_vring - 0.165}] [expr {$x_vring + 0.19}] [expr {$y_detect_vring + 0.165}]

# RSTB and RUNB leave for the logic in met4 below the ring
set x_edge_logic $x_edge_right
set y_rstb -2.0
set y_runb -5.2
set y_detect_rstb [expr {$y_detect + 4.6}]
set x_rstb_up -1.6
rect metal2 [expr {$x_detect_right - 0.4}] [expr {$y_detect_rstb - 0.2}] [expr {$x_detect_right - 0.02}] [expr {$y_detect_rstb + 0.2}]
via2 [expr {$x_detect_right - 0.2}] $y_detect_rstb
rect metal3 [expr {$x_detect_right - 0.39}] [expr {$y_detect_rstb - 0.165}] [expr {$x_rstb_up + 0.19}] [expr {$y_detect_rstb + 0.165}]
via3 $x_rstb_up $y_detect_rstb
rect metal4 [expr {$x_rstb_up - 0.17}] [expr {$y_rstb - 0.3}] [expr {$x_rstb_up + 0.17}] [expr {$y_detect_rstb + 0.17}]
rect metal4 [expr {$x_rstb_up - 0.17}] [expr {$y_rstb - 0.3}] $x_edge_logic [expr {$y_rstb + 0.3}]

set x_runb [expr {$x_rail + 7.0}]
rect metal2 [expr {$x_runb - 0.25}] [expr {$y_rail_top - 1.0}] [expr {$x_runb + 0.25}] [expr {$y_runb + 0.2}]
via2 $x_runb $y_runb
via3 $x_runb $y_runb
rect metal3 [expr {$x_runb - 0.3}] [expr {$y_runb - 0.3}] [expr {$x_runb + 0.3}] [expr {$y_runb + 0.3}]
rect metal4 [expr {$x_runb - 0.17}] [expr {$y_runb - 0.3}] $x_edge_logic [expr {$y_runb + 0.3}]

# GATE and CLK leave the driver's top edge in met3, over the VDD bus, for the logic
set y_driver_top [expr {$y_driver + $driver_height}]
set y_gate 31.0
set y_clk 32.5
foreach {x_pin y_turn} [list [expr {$x_driver + 7.265}] $y_gate [expr {$x_driver + 5.66}] $y_clk] {
    via2 $x_pin [expr {$y_driver_top - 0.19}]
    rect metal3 [expr {$x_pin - 0.19}] [expr {$y_driver_top - 0.355}] [expr {$x_pin + 0.19}] [expr {$y_turn + 0.17}]
    rect metal3 [expr {$x_pin - 0.19}] [expr {$y_turn - 0.17}] $x_edge_logic [expr {$y_turn + 0.17}]
}

# ring nodes, named in this cell so that they keep their names in any extraction
foreach node {1 2 3 4 5} x {8.63 9.05 15.09 16.91 12.07} y {20.775 18.375 20.775 18.375 19.575} {
    label_net p$node metal3 $x [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}]
}

# Each block but the rail sits on its own substrate, so a block whose ground strap is
# missing is an open in LVS and not a short through the substrate.
rect isosub 0.0 -2.3 19.7 40.0
rect isosub [expr {$x_shifter - 0.2}] [expr {$y_shifter - 0.2}] [expr {$x_shifter + $shifter_width + 0.2}] [expr {$y_shifter + 6.7}]
rect isosub [expr {$x_driver - 0.2}] [expr {$y_driver - 0.2}] [expr {$x_driver + $driver_width + 0.2}] [expr {$y_driver + $driver_height + 0.2}]
rect isosub [expr {$x_detect - 0.2}] [expr {$y_detect - 0.2}] [expr {$x_detect_right + 0.2}] [expr {$y_detect_top + 0.2}]

# ports in the subcircuit's order
pin VDD 1 metal2 [expr {$x_vdd_drop - 1.0}] $y_vdd_bus $x_vdd_drop [expr {$y_vdd_bus + 0.8}]
pin VSS 2 metal2 0.7 $y_vss_bus 1.7 [expr {$y_vss_bus + 1.0}]
pin VREF 3 metal2 [expr {$x_vref - 0.5}] [expr {$y_rail_top + 1.0}] [expr {$x_vref + 0.5}] [expr {$y_rail_top + 2.0}]
pin VC 4 metal3 $x_edge_left [expr {$y_vc - 0.17}] [expr {$x_edge_left + 0.4}] [expr {$y_vc + 0.17}]
pin OUT 5 metal3 [expr {$x_edge_right - 0.4}] [expr {$y_out - 0.16}] $x_edge_right [expr {$y_out + 0.16}]
pin RUNB 6 metal4 [expr {$x_edge_logic - 0.4}] [expr {$y_runb - 0.3}] $x_edge_logic [expr {$y_runb + 0.3}]
pin GATE 7 metal3 [expr {$x_edge_logic - 0.4}] [expr {$y_gate - 0.17}] $x_edge_logic [expr {$y_gate + 0.17}]
pin CLK 8 metal3 [expr {$x_edge_logic - 0.4}] [expr {$y_clk - 0.17}] $x_edge_logic [expr {$y_clk + 0.17}]
pin RSTB 9 metal4 [expr {$x_edge_logic - 0.4}] [expr {$y_rstb - 0.3}] $x_edge_logic [expr {$y_rstb + 0.3}]

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"

set ports [open safro_core_ports.tcl w]
puts $ports "set core_labels [list $labels]"
close $ports

# Only the core is saved: the blocks belong to their own folders.
save safro_core
gds write safro_core.gds
quit -noprompt
