# safro_driver: the clock inverter, two inverters and a NAND in one row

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
# round each nfet. A pfet column beside a tall nfet stands 2.11 um off rather than 2.05 to
# keep the two wells from overlapping.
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

# track heights
set signal [expr {$rail_low + 2 * [nhalf 2] + 0.175}]
set middle [expr {$signal + 0.55}]
set output [expr {$middle + 0.55}]
set mid1 6.1
set clock 9.5

# clock inverter at IN's entry
# Every bit of wire on IN slows the shifter's fall that times OUT, and the ripple moves that edge
# the more, so the clock inverter takes IN where it enters and CLK leaves in met2. Its devices sit
# in from the rails, next to the input track, to keep the gate strip short, and each source strip
# runs on to its rail and takes the guard ring's bar with it.
set nclock [expr {$rail_low + 2 * [nhalf 2] - [nhalf 0.42]}]
set pclock [expr {$rail_high - 2 * [phalf 4] + [phalf 0.42]}]
device nfet xnc 0.42 $first $nclock
device pfet xpc 0.42 $first $pclock
rect metal1 [expr {$first - 0.145}] [expr {$nclock + 0.215}] [expr {$first + 0.145}] [expr {$pclock - 0.235}]
rect metal1 [expr {$first - 0.335}] [expr {$rail_low - 0.065}] [expr {$first - 0.105}] [expr {$nclock - 0.31}]
rect metal1 [expr {$first - 0.335}] [expr {$pclock + 0.31}] [expr {$first - 0.105}] [expr {$rail_high + 0.065}]

# first stage
inverter 1 $second 1 3

# NAND's MID1 pair, MID2 on the left strips and STACK on the nfet's right strip
device nfet xn2 4 $third [ncentre 4]
device pfet xp2 2 $third [pcentre 2]
psource $third 2 1
ngate $third 4 [expr {[pcentre 2] - 1.0 - 0.025}]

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
rect nwell [expr {$second + 1.055}] [expr {$rail_high - 2 * [phalf 2] - 0.265}] [expr {$third + 1.055}] [expr {$rail_high + 0.265}]

# rails
rect metal1 0 0 $width [expr {$rail_low + 0.115}]
rect metal1 0 [expr {$rail_high - 0.115}] $width $top

# input to both gate strips
rect metal1 0 [expr {$signal - 0.145}] [expr {$second - 0.145}] [expr {$signal + 0.145}]

# MID1 from the first drain to the NAND's pair
via [expr {$second + 0.445}] $mid1
via $third $mid1
rect metal2 [expr {$second + 0.285}] [expr {$mid1 - 0.16}] [expr {$third + 0.13}] [expr {$mid1 + 0.16}]

# STACK between the two NAND nfets
set stack_y [expr {[ncentre 4] - 1.5}]
rect metal1 [expr {$third + 0.105}] $stack_y [expr {$fourth - 0.105}] [expr {$stack_y + 0.3}]

# MID2: the NAND's left drains, PG's drain, and both output gates
column $third -1 [expr {$middle - 0.2}] [ptab $third 2 -1]
ntab $third 4 -1
set pg_tab [ptab $fourth 0.42 1]
set pg_via [expr {[ncentre 4] + 2.0 + 0.5}]
column $fourth 1 [expr {$pg_via - 0.2}] $pg_tab
via [expr {$third - 0.445}] $middle
via [expr {$fourth + 0.445}] $pg_via
via $fifth $middle
via $sixth $middle
rect metal2 [expr {$third - 0.605}] [expr {$middle - 0.16}] [expr {$sixth + 0.16}] [expr {$middle + 0.16}]
rect metal2 [expr {$fourth + 0.285}] [expr {$middle - 0.16}] [expr {$fourth + 0.605}] [expr {$pg_via + 0.16}]

# CLK: the clock drains in met2, then over the first stage to the top edge
# The tab procs assume a device on its rail, so these two tabs are drawn here.
set nclock_tab [expr {$nclock + 0.21 - 0.155 - 0.23}]
set pclock_tab [expr {$pclock - 0.21 + 0.18 + 0.23}]
rect metal1 [expr {$first + 0.105}] $nclock_tab [expr {$first + 0.59}] [expr {$nclock_tab + 0.23}]
rect metal1 [expr {$first + 0.105}] [expr {$pclock_tab - 0.23}] [expr {$first + 0.59}] $pclock_tab
set nclock_via [expr {$nclock_tab - 0.1}]
set pclock_via [expr {$pclock_tab + 0.1}]
column $first 1 [expr {$nclock_via - 0.225}] [expr {$nclock_tab + 0.23}]
column $first 1 [expr {$pclock_tab - 0.23}] [expr {$pclock_via + 0.225}]
via [expr {$first + 0.445}] $nclock_via
via [expr {$first + 0.445}] $pclock_via
rect metal2 [expr {$first + 0.285}] [expr {$nclock_via - 0.16}] [expr {$first + 0.605}] [expr {$clock + 0.16}]
rect metal2 [expr {$first + 0.285}] [expr {$clock - 0.16}] [expr {$third + 0.605}] [expr {$clock + 0.16}]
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
