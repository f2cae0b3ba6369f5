# safro_driver: three inverters in one row, IN on the left, OUT on the right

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

# Source strip to its rail, gate pad to gate pad, and the drain jogged clear of the gate pads.
proc inverter {index x nwidth pwidth} {
    global rail_low rail_high
    set ny [expr {$rail_low + [nhalf $nwidth]}]
    set py [expr {$rail_high - [phalf $pwidth]}]
    device nfet xn$index $nwidth $x $ny
    device pfet xp$index $pwidth $x $py

    rect metal1 [expr {$x - 0.335}] [expr {$ny - [nhalf $nwidth]}] [expr {$x - 0.105}] [expr {$ny - $nwidth / 2.0 - 0.1}]
    rect metal1 [expr {$x - 0.335}] [expr {$py + $pwidth / 2.0 + 0.1}] [expr {$x - 0.105}] [expr {$py + [phalf $pwidth]}]

    set ntop [expr {$ny + $nwidth / 2.0 - 0.155}]
    set pbottom [expr {$py - $pwidth / 2.0 + 0.18}]
    rect metal1 [expr {$x - 0.145}] [expr {$ny + $nwidth / 2.0 + 0.005}] [expr {$x + 0.145}] [expr {$py - $pwidth / 2.0 - 0.025}]
    rect metal1 [expr {$x + 0.105}] [expr {$ntop - 0.23}] [expr {$x + 0.59}] $ntop
    rect metal1 [expr {$x + 0.105}] $pbottom [expr {$x + 0.59}] [expr {$pbottom + 0.23}]
    rect metal1 [expr {$x + 0.3}] [expr {$ntop - 0.23}] [expr {$x + 0.59}] [expr {$pbottom + 0.23}]
}

# row plan
# A device's well reaches 1.055 um from its centre. The gap between the rows holds three
# metal2 tracks: MID1, MID2 and OUT.
set pitch 2.05
set columns {}
for {set column 0} {$column < 4} {incr column} {
    lappend columns [expr {1.055 + $column * $pitch}]
}
lassign $columns first second third fourth
set width [expr {$fourth + 1.055}]
set rail_low 0.365
set gap 1.2
set rail_high [expr {$rail_low + 2 * [nhalf 2] + $gap + 2 * [phalf 4]}]
set top [expr {$rail_high + 0.365}]

# devices
# The output stage is two 4/0.15 pfets and two 2/0.15 nfets in parallel, so every
# device keeps one gate contact and LVS merges each pair into the schematic's single device.
inverter 1 $first 1 3
inverter 2 $second 2 3
inverter 3a $third 2 4
inverter 3b $fourth 2 4

# one n-well under the pfets
rect nwell 0 [expr {$rail_high - 2 * [phalf 4] - 0.265}] $width [expr {$rail_high + 0.265}]

# rails
rect metal1 0 0 $width [expr {$rail_low + 0.115}]
rect metal1 0 [expr {$rail_high - 0.115}] $width $top

# input
set signal [expr {$rail_low + 2 * [nhalf 2] + 0.175}]
rect metal1 0 [expr {$signal - 0.145}] [expr {$first - 0.145}] [expr {$signal + 0.145}]

# MID1 from the first drain to the second gate
via [expr {$first + 0.445}] $signal
via $second $signal
rect metal2 [expr {$first + 0.285}] [expr {$signal - 0.16}] [expr {$second + 0.16}] [expr {$signal + 0.16}]

# MID2 from the second drain to both output gates
set middle [expr {$signal + 0.55}]
via [expr {$second + 0.445}] $middle
via $third $middle
via $fourth $middle
rect metal2 [expr {$second + 0.285}] [expr {$middle - 0.16}] [expr {$fourth + 0.16}] [expr {$middle + 0.16}]

# output drains to the right edge
set output [expr {$middle + 0.55}]
via [expr {$third + 0.445}] $output
via [expr {$fourth + 0.445}] $output
rect metal2 [expr {$third + 0.285}] [expr {$output - 0.16}] $width [expr {$output + 0.16}]

puts "driver: width $width height $top input $signal output $output"

# ports in the subcircuit's order
pin VDD 1 metal1 0 [expr {$rail_high - 0.115}] $width $top
pin IN 2 metal1 0 [expr {$signal - 0.145}] 0.3 [expr {$signal + 0.145}]
pin OUT 3 metal2 [expr {$width - 0.3}] [expr {$output - 0.16}] $width [expr {$output + 0.16}]
pin VSS 4 metal1 0 0 $width [expr {$rail_low + 0.115}]

# Magic's count for the log
select top cell
drc check
drc catchup
puts "drc: [drc list count total]"

writeall force
gds write safro_driver.gds
quit -noprompt
