# safro_driver: two inverters and a NAND in one row, the clock inverter split over the NAND's columns

load safro_driver

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 at Magic's drawn size, 0.26 um square, enclosed by the wires
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# The offsets below (ring half heights, gate pads, diffusion strips) were read from the kit
# generator's nf 1, l 0.15 devices, with the nfet contacted on top and the pfet at the bottom.
# They must be read again if the generator or the options change.
proc nhalf {w} { return [expr {$w / 2.0 + 0.63}] }
proc phalf {w} { return [expr {$w / 2.0 + 0.655}] }

# device placed by its guard ring centre
proc device {type name w x y} {
    if {$type eq "nfet"} {
        set half [nhalf $w]
        set options {topc 1 botc 0 viagb 100}
    } else {
        set half [phalf $w]
        set options {topc 0 botc 1 viagt 100}
    }
    box values [um [expr {$x - 0.79}]] [um [expr {$y - $half}]] [um [expr {$x - 0.79}]] [um [expr {$y - $half}]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 guard 1 full_metal 1 {*}$options
}

# Devices sit on their rail, the nfets on VSS and the pfets under VDD.
proc ncentre {w} { global rail_low; return [expr {$rail_low + [nhalf $w]}] }
proc pcentre {w} { global rail_high; return [expr {$rail_high - [phalf $w]}] }

# A side of -1 is the device's left strip and 1 its right strip.
proc nsource {x w side} {
    set y [ncentre $w]
    set inner [expr {$x + $side * 0.105}]
    set outer [expr {$x + $side * 0.335}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - [nhalf $w]}] [expr {max($inner, $outer)}] [expr {$y - $w / 2.0 - 0.1}]
}

proc psource {x w side} {
    set y [pcentre $w]
    set inner [expr {$x + $side * 0.105}]
    set outer [expr {$x + $side * 0.335}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y + $w / 2.0 + 0.1}] [expr {max($inner, $outer)}] [expr {$y + [phalf $w]}]
}

# Drain tabs, from the top of an nfet strip or the bottom of a pfet strip out to a 0.29 um
# wide column (x + 0.3 to x + 0.59 on the right) that the vertical wires run in.
proc ntab {x w side} {
    set top [expr {[ncentre $w] + $w / 2.0 - 0.155}]
    set inner [expr {$x + $side * 0.105}]
    set outer [expr {$x + $side * 0.59}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$top - 0.23}] [expr {max($inner, $outer)}] $top
    return [expr {$top - 0.23}]
}

proc ptab {x w side} {
    set bottom [expr {[pcentre $w] - $w / 2.0 + 0.18}]
    set inner [expr {$x + $side * 0.105}]
    set outer [expr {$x + $side * 0.59}]
    rect metal1 [expr {min($inner, $outer)}] $bottom [expr {max($inner, $outer)}] [expr {$bottom + 0.23}]
    return [expr {$bottom + 0.23}]
}

proc column {x side y1 y2} {
    set inner [expr {$x + $side * 0.3}]
    set outer [expr {$x + $side * 0.59}]
    rect metal1 [expr {min($inner, $outer)}] $y1 [expr {max($inner, $outer)}] $y2
}

# gate strips, from a pad up or down to a given height
proc ngate {x w y} {
    set pad [expr {[ncentre $w] + $w / 2.0 + 0.005}]
    rect metal1 [expr {$x - 0.145}] [expr {min($pad, $y)}] [expr {$x + 0.145}] [expr {max($pad + 0.39, $y)}]
}

proc pgate {x w y} {
    set pad [expr {[pcentre $w] - $w / 2.0 - 0.025}]
    rect metal1 [expr {$x - 0.145}] [expr {min($pad - 0.39, $y)}] [expr {$x + 0.145}] [expr {max($pad, $y)}]
}

# Source strip to its rail, gate pad to gate pad, and the drain jogged clear of the gate pads.
proc inverter {index x nwidth pwidth} {
    device nfet xn$index $nwidth $x [ncentre $nwidth]
    device pfet xp$index $pwidth $x [pcentre $pwidth]
    nsource $x $nwidth -1
    psource $x $pwidth -1
    ngate $x $nwidth [expr {[pcentre $pwidth] - $pwidth / 2.0 - 0.025}]
    column $x 1 [ntab $x $nwidth 1] [ptab $x $pwidth 1]
}

# row plan
# A device's well reaches 1.055 um from its centre, and the generator draws a p-well as far
# round each nfet. The NAND's 4 um nfets only fit under the 0.42 um pfets, so the clock
# inverter is split over the NAND's columns, and a pfet column beside a tall nfet stands
# 2.11 um off rather than 2.05 to keep the two wells from overlapping.
set first 1.055
set second [expr {$first + 2.05}]
set third [expr {$second + 2.11}]
set fourth [expr {$third + 2.05}]
set fifth [expr {$fourth + 2.11}]
set sixth [expr {$fifth + 2.05}]
set width [expr {$sixth + 1.055}]
set rail_low 0.365
set gap 1.2
set rail_high [expr {$rail_low + 2 * [nhalf 2] + $gap + 2 * [phalf 4]}]
set top [expr {$rail_high + 0.365}]

# first stage
inverter 1 $first 1 3

# clock nfet under P2
# Its drain is the left strip, so CLK climbs the left of the column and MID2 the right.
device nfet xnc 0.42 $second [ncentre 0.42]
nsource $second 0.42 1
device pfet xp2 3 $second [pcentre 3]
psource $second 3 -1

# NAND's MID1 nfet under the clock pfet
device nfet xn2 4 $third [ncentre 4]
device pfet xpc 0.42 $third [pcentre 0.42]
psource $third 0.42 -1

# NAND's GATE pair
device nfet xng 4 $fourth [ncentre 4]
nsource $fourth 4 1
device pfet xpg 0.42 $fourth [pcentre 0.42]
psource $fourth 0.42 -1
ngate $fourth 4 [expr {[pcentre 0.42] - 0.21 - 0.025}]

# output stage
# The output stage is two 4/0.15 pfets and two 2/0.15 nfets in parallel, so every
# device keeps one gate contact and LVS merges each pair into the schematic's single device.
inverter 3a $fifth 2 4
inverter 3b $sixth 2 4

# n-well under the pfets, cut back over the NAND's tall nfets
rect nwell 0 [expr {$rail_high - 2 * [phalf 4] - 0.265}] $width [expr {$rail_high + 0.265}]
box values [um [expr {$second + 1.055}]] [um 0] [um [expr {$fifth - 1.055}]] [um [expr {$rail_high - 2 * [phalf 0.42] - 0.265}]]
erase nwell

# rails
rect metal1 0 0 $width [expr {$rail_low + 0.115}]
rect metal1 0 [expr {$rail_high - 0.115}] $width $top

# track heights
set signal [expr {$rail_low + 2 * [nhalf 2] + 0.175}]
set middle [expr {$signal + 0.55}]
set output [expr {$middle + 0.55}]
set early 2.6
set late 7.55
set mid1 5.3
set clock 6.1

# input, and to the clock inverter's gates
rect metal1 0 [expr {$signal - 0.145}] [expr {$first - 0.145}] [expr {$signal + 0.145}]
ngate $second 0.42 [expr {$early + 0.2}]
via $first $early
via $second $early
rect metal2 [expr {$first - 0.16}] [expr {$early - 0.16}] [expr {$second + 0.16}] [expr {$early + 0.16}]
pgate $third 0.42 [expr {$late - 0.2}]
set p1_gate [expr {[pcentre 3] - 1.5 - 0.025}]
via $first [expr {$p1_gate - 0.25}]
via $third $late
rect metal2 [expr {$first - 0.16}] [expr {$p1_gate - 0.41}] [expr {$first + 0.16}] [expr {$late + 0.16}]
rect metal2 [expr {$first - 0.16}] [expr {$late - 0.16}] [expr {$third + 0.13}] [expr {$late + 0.16}]

# MID1 from the first drain to P2 and the NAND's nfet
pgate $second 3 [expr {$mid1 - 0.2}]
ngate $third 4 [expr {$mid1 + 0.2}]
via [expr {$first + 0.445}] $mid1
via $second $mid1
via $third $mid1
rect metal2 [expr {$first + 0.285}] [expr {$mid1 - 0.16}] [expr {$third + 0.13}] [expr {$mid1 + 0.16}]

# STACK between the two NAND nfets
set stack_y [expr {[ncentre 4] - 1.5}]
rect metal1 [expr {$third + 0.105}] $stack_y [expr {$fourth - 0.105}] [expr {$stack_y + 0.3}]

# MID2: P2's drain down to the NAND nfet's left strip, PG's drain, and both output gates
set p2_tab [ptab $second 3 1]
column $second 1 [expr {$middle - 0.2}] $p2_tab
rect metal1 [expr {$second + 0.3}] [expr {$middle - 0.2}] [expr {$third - 0.105}] [expr {$middle + 0.2}]
set pg_tab [ptab $fourth 0.42 1]
set pg_via [expr {[ncentre 4] + 2.0 + 0.5}]
column $fourth 1 [expr {$pg_via - 0.2}] $pg_tab
via [expr {$second + 0.445}] $middle
via [expr {$fourth + 0.445}] $pg_via
via $fifth $middle
via $sixth $middle
rect metal2 [expr {$second + 0.285}] [expr {$middle - 0.16}] [expr {$sixth + 0.16}] [expr {$middle + 0.16}]
rect metal2 [expr {$fourth + 0.285}] [expr {$middle - 0.16}] [expr {$fourth + 0.605}] [expr {$pg_via + 0.16}]

# CLK: the clock nfet's drain up the left of its column, across, and up to the top edge
column $second -1 [ntab $second 0.42 -1] [expr {$clock + 0.2}]
set pc_tab [ptab $third 0.42 1]
set pc_via [expr {$pc_tab - 0.45}]
column $third 1 [expr {$pc_via - 0.2}] $pc_tab
via [expr {$second - 0.445}] $clock
via [expr {$third + 0.445}] $pc_via
rect metal2 [expr {$second - 0.605}] [expr {$clock - 0.16}] [expr {$third + 0.605}] [expr {$clock + 0.16}]
rect metal2 [expr {$third + 0.285}] [expr {$clock - 0.16}] [expr {$third + 0.605}] $top

# GATE from the top edge down to the NAND's gate strip
set gate_via [expr {[pcentre 0.42] - 0.21 - 0.5}]
via $fourth $gate_via
rect metal2 [expr {$fourth - 0.16}] [expr {$gate_via - 0.16}] [expr {$fourth + 0.16}] $top

# output drains to the right edge
via [expr {$fifth + 0.445}] $output
via [expr {$sixth + 0.445}] $output
rect metal2 [expr {$fifth + 0.285}] [expr {$output - 0.16}] $width [expr {$output + 0.16}]

puts "driver: width $width height $top input $signal output $output clock [expr {$third + 0.445}] gate $fourth"

# ports in the subcircuit's order
pin VDD 1 metal1 0 [expr {$rail_high - 0.115}] $width $top
pin IN 2 metal1 0 [expr {$signal - 0.145}] 0.3 [expr {$signal + 0.145}]
pin GATE 3 metal2 [expr {$fourth - 0.16}] [expr {$top - 0.3}] [expr {$fourth + 0.16}] $top
pin OUT 4 metal2 [expr {$width - 0.3}] [expr {$output - 0.16}] $width [expr {$output + 0.16}]
pin CLK 5 metal2 [expr {$third + 0.285}] [expr {$top - 0.3}] [expr {$third + 0.605}] $top
pin VSS 6 metal1 0 0 $width [expr {$rail_low + 0.115}]

# Magic's count for the log
select top cell
drc check
drc catchup
puts "drc: [drc list count total]"

writeall force
gds write safro_driver.gds
quit -noprompt
