# safro: the core with the logic's routed block to its right, the wires between them and the supplies

foreach block {safro_core safro_rail safro_ring safro_shifter safro_driver safro_detect safro_ctrl} {
    addpath ../$block
}
load safro
source ../safro_core/safro_core_ports.tcl

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square metal3 $x $y 0.3
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.3
    square metal4 $x $y 0.3
    square via3 $x $y 0.16
}

# Magic draws via4 with its metal4 enclosure, 1.18 um in all.
proc via4 {x y} {
    square metal4 $x $y 0.65
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# a core label repainted and named in this cell, so that its net keeps that name in the flat extraction
proc core_label {name} {
    foreach entry $::core_labels {
        lassign $entry label layer x1 y1 x2 y2
        if {$label eq $name} {
            rect $layer $x1 $y1 $x2 $y2
            return [list $layer $x1 $y1 $x2 $y2]
        }
    }
    error "safro_core has no label $name"
}

proc label_net {name core_name} {
    lassign [core_label $core_name] layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# blocks
# The logic sits in the free corner above the rail's capacitors and right of the driver, pins facing the core.
set x_ctrl 50.0
set y_ctrl -6.0
set ctrl_width 60.0
set ctrl_height 46.0
place safro_core 0 0
place safro_ctrl $x_ctrl $y_ctrl

# the core's ports at its right edge, as x and y of their centres
foreach name {RUNB RSTB GATE CLK OUT} {
    lassign [core_label $name] layer x1 y1 x2 y2
    set core_x($name) $x2
    set core_y($name) [expr {($y1 + $y2) / 2.0}]
}

# The four logic nets cross the gap on met2 columns, the core's met4 ports dropping to met3 first. Each
# column's met3 stub enters the logic's pin at its own height.
foreach {name pin x_column} {GATE 17.34 46.6 CLK 22.78 47.4 RSTB 35.02 48.2 RUNB 28.9 49.0} {
    set y_core $core_y($name)
    set y_pin [expr {$y_ctrl + $pin}]
    if {$name eq "RSTB" || $name eq "RUNB"} {
        rect metal4 [expr {$core_x($name) - 0.2}] [expr {$y_core - 0.3}] [expr {$x_column + 0.3}] [expr {$y_core + 0.3}]
        via3 $x_column $y_core
    } else {
        rect metal3 [expr {$core_x($name) - 0.2}] [expr {$y_core - 0.17}] [expr {$x_column + 0.19}] [expr {$y_core + 0.17}]
    }
    via2 $x_column $y_core
    rect metal2 [expr {$x_column - 0.15}] [expr {min($y_core, $y_pin) - 0.19}] [expr {$x_column + 0.15}] [expr {max($y_core, $y_pin) + 0.19}]
    via2 $x_column $y_pin
    rect metal3 [expr {$x_column - 0.19}] [expr {$y_pin - 0.15}] [expr {$x_ctrl + 0.8}] [expr {$y_pin + 0.15}]
}

# VDD down to the logic's middle met5 strap, from the core's VDD bus
set x_vdd 43.9
lassign [core_label VDD] layer x1 y1 x2 y2
set y_vdd_bus [expr {($y1 + $y2) / 2.0}]
set y_vdd_strap [expr {$y_ctrl + 29.92}]
via2 $x_vdd $y_vdd_bus
via3 $x_vdd $y_vdd_bus
via4 $x_vdd $y_vdd_bus
rect metal5 [expr {$x_vdd - 0.8}] [expr {$y_vdd_strap - 0.8}] [expr {$x_vdd + 0.8}] [expr {$y_vdd_bus + 0.8}]
rect metal5 [expr {$x_vdd - 0.8}] [expr {$y_vdd_strap - 0.8}] [expr {$x_ctrl + 3.0}] [expr {$y_vdd_strap + 0.8}]

# The logic's own ground strap, from the core's VSS bus up to its lower met5 strap. The logic sits on an
# isolated substrate, so a missing strap is an open in LVS.
set x_vss 31.9
lassign [core_label VSS] layer x1 y1 x2 y2
set y_vss_bus [expr {($y1 + $y2) / 2.0}]
set y_vss_strap [expr {$y_ctrl + 16.32}]
via2 $x_vss $y_vss_bus
via3 $x_vss $y_vss_bus
via4 $x_vss $y_vss_bus
rect metal5 [expr {$x_vss - 0.8}] [expr {$y_vss_bus - 0.8}] [expr {$x_vss + 0.8}] [expr {$y_vss_strap + 0.8}]
rect metal5 [expr {$x_vss - 0.8}] [expr {$y_vss_strap - 0.8}] [expr {$x_ctrl + 3.0}] [expr {$y_vss_strap + 0.8}]
rect isosub $x_ctrl $y_ctrl [expr {$x_ctrl + $ctrl_width}] [expr {$y_ctrl + $ctrl_height}]

# EN and RDY up to the top edge
set y_top 41.5
foreach {name x_pin} {EN 30.13 RDY 24.15} {
    set x [expr {$x_ctrl + $x_pin}]
    rect metal2 [expr {$x - 0.07}] [expr {$y_ctrl + 45.51}] [expr {$x + 0.07}] $y_top
    set edge($name) $x
}

# inner nets under their flat names
foreach {name core_name} {shifted shifted vring vring xrail_vg xrail_vg p1 p1 p2 p2 p3 p3 p4 p4 p5 p5
                          runb RUNB rstb RSTB gate GATE clk CLK} {
    label_net $name $core_name
}

# ports in the subcircuit's order
foreach {name index} {VDD 1 VSS 2 VREF 3 VC 4} {
    lassign [core_label $name] layer x1 y1 x2 y2
    pin $name $index $layer $x1 $y1 $x2 $y2
}
pin EN 5 metal2 [expr {$edge(EN) - 0.07}] [expr {$y_top - 0.5}] [expr {$edge(EN) + 0.07}] $y_top
lassign [core_label OUT] layer x1 y1 x2 y2
pin OUT 6 $layer $x1 $y1 $x2 $y2
pin RDY 7 metal2 [expr {$edge(RDY) - 0.07}] [expr {$y_top - 0.5}] [expr {$edge(RDY) + 0.07}] $y_top

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"

# LEF abstract of the cell's size and pins. With -hide the cell is covered in obstructions, and VDD, VSS and OUT
# lie under them, so a router can't reach them; no pin states its direction or use.
lef write safro.lef -hide

# Only the top is saved: the blocks belong to their own folders.
save safro
gds write safro.gds
quit -noprompt
