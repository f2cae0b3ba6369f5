# safro_shifter layout

load safro_shifter

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 with its metal stretched 0.06 um along y for the directional enclosure
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# device centred on its guard ring
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name guard 1 full_metal 1 {*}$args
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    move e [expr {$x - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]um
    move n [expr {$y - [magic::i2u [expr {($y1 + $y2) / 2.0}]]}]um
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# columns and height
# The gap between the complement column and the pair is set by the 1.27 um spacing
# between the VRING and VDD n-wells. Offsets from a device centre below (contact strips,
# gate pads, guard ring) are those of the generated cells, so they move with any change
# of device size or generator option.
set x_complement 1.6
set x_left 5.5
# The right pair's guard rings stand 0.6 um clear of the left pair's, because XNO is shorter
# than XNA and rings of two heights can't share a side.
set x_right [expr {$x_left + 2.35}]
set x_middle [expr {($x_left + $x_right) / 2.0}]
set width [expr {$x_right + 1.15}]
set height 6.5

# nfets, bottom guard on the VSS rail
set nfet {topc 1 botc 0 viagb 100}
place xni sky130_fd_pr__nfet_01v8_lvt $x_complement 1.08 w 0.42 l 0.4 nf 1 {*}$nfet
place xna sky130_fd_pr__nfet_01v8_lvt $x_left 1.87 w 2 l 0.15 nf 1 {*}$nfet
# XNO is 0.5 um narrower than XNA and sits 0.25 um higher, so the two gate pads stay level
place xno sky130_fd_pr__nfet_01v8_lvt $x_right 2.12 w 1.5 l 0.15 nf 1 {*}$nfet

# pfets, top guard on the VRING and VDD rails
set pfet {topc 0 botc 1 viagt 100}
set y_pullup [expr {$height - 1.895}]
set y_load [expr {$height - 1.12}]
place xpi sky130_fd_pr__pfet_01v8_lvt $x_complement $y_pullup w 2 l 0.35 nf 2 {*}$pfet
place xpa sky130_fd_pr__pfet_01v8 $x_left $y_load w 0.45 l 0.15 nf 1 {*}$pfet
place xpo sky130_fd_pr__pfet_01v8 $x_right $y_load w 0.45 l 0.15 nf 1 {*}$pfet
rect nwell [expr {$x_left - 0.5}] [expr {$y_load - 1.2}] [expr {$x_right + 0.5}] [expr {$y_load + 1.2}]

# rails
set top [expr {$height - 0.48}]
rect metal1 0 0 $width 0.48
rect metal1 0 $top [expr {$x_complement + 1.5}] $height
rect metal1 [expr {$x_left - 1.1}] $top $width $height

# sources to the rails, and XNO's raised guard ring down to VSS
foreach x [list [expr {$x_complement - 0.345}] [expr {$x_left - 0.22}]] {
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] 0.8
}
rect metal1 [expr {$x_right + 0.105}] 0.3 [expr {$x_right + 0.335}] 1.3
rect metal1 [expr {$x_right - 0.875}] 0.3 [expr {$x_right + 0.875}] 0.9
set sources [list [expr {$x_complement - 0.64}] [expr {$x_complement + 0.64}] \
    [expr {$x_left - 0.22}] [expr {$x_right + 0.22}]]
foreach x $sources {
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.3}] [expr {$x + 0.115}] [expr {$top + 0.2}]
}

# IN to the three gates
rect metal1 0 2.88 [expr {$x_left + 0.145}] 3.12
rect metal1 [expr {$x_complement - 0.475}] 2.88 [expr {$x_complement + 0.475}] [expr {$y_pullup - 1.025}]
rect metal1 [expr {$x_complement - 0.13}] 1.295 [expr {$x_complement + 0.13}] 2.88

# INB from the complement drains to the XNO gate
via [expr {$x_complement + 0.345}] 0.925
via $x_complement [expr {$y_pullup - 0.5}]
via [expr {$x_complement + 1.05}] 3.475
rect metal2 [expr {$x_complement + 0.215}] 0.735 [expr {$x_complement + 0.475}] 3.605
rect metal2 [expr {$x_complement - 0.13}] 3.345 [expr {$x_complement + 1.18}] 3.605
rect metal2 [expr {$x_complement - 0.13}] 3.345 [expr {$x_complement + 0.13}] [expr {$y_pullup - 0.5}]
rect metal1 [expr {$x_complement + 0.92}] 3.35 [expr {$x_right + 0.145}] 3.6
rect metal1 [expr {$x_right - 0.145}] 2.875 [expr {$x_right + 0.145}] 3.6

# OUTB from the left drains to the XPO gate
set x_drain [expr {$x_left + 0.22}]
via $x_drain 2.5
via $x_drain [expr {$y_load + 0.18}]
via $x_drain 3.945
rect metal2 [expr {$x_drain - 0.13}] 2.31 [expr {$x_drain + 0.13}] [expr {$y_load + 0.37}]
rect metal1 [expr {$x_drain - 0.13}] 3.82 [expr {$x_right + 0.145}] 4.07
rect metal1 [expr {$x_right - 0.145}] 3.82 [expr {$x_right + 0.145}] [expr {$y_load - 0.25}]

# OUT from the right drains to the XPA gate and the right edge
# The drain line steps to the middle before it drops to met1, clear of the XPO gate line.
set x_drain [expr {$x_right - 0.22}]
via $x_drain 2.5
via $x_drain [expr {$y_load + 0.18}]
via $x_middle 4.43
rect metal2 [expr {$x_drain - 0.13}] 2.31 [expr {$x_drain + 0.13}] [expr {$y_load + 0.37}]
rect metal2 [expr {$x_middle - 0.13}] 4.3 $width 4.56
rect metal1 [expr {$x_left - 0.145}] 4.3 [expr {$x_middle + 0.13}] 4.56
rect metal1 [expr {$x_left - 0.145}] 4.3 [expr {$x_left + 0.145}] [expr {$y_load - 0.25}]

# ports in subcircuit order
pin VDD 1 metal1 [expr {$x_left - 1.1}] $top $width $height
pin VRING 2 metal1 0 $top [expr {$x_complement + 1.5}] $height
pin IN 3 metal1 0 2.88 0.3 3.12
pin OUT 4 metal2 [expr {$width - 0.3}] 4.3 $width 4.56
pin VSS 5 metal1 0 0 $width 0.48

select top cell
writeall force
gds write safro_shifter.gds
quit -noprompt
