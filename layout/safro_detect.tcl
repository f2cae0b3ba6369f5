# safro_detect: nfets on VSS at the bottom, the three pfets in one n-well on VDD above

load safro_detect

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with its metal stretched along y, or along x in metal1 for a horizontal bar
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via_bar {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# device centred on its guard ring
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name guard 1 full_metal 1 {*}$args
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    move e [um [expr {$x - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]]
    move n [um [expr {$y - [magic::i2u [expr {($y1 + $y2) / 2.0}]]}]]
    select clear
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# plan
# Offsets from a device centre below are the generated cells': strips at +-(l/2 + 0.03) to
# +-(l/2 + 0.26), nfet gate pads 0.505 to 0.735 above the top of the channel, pfet gate pads as
# far below it, and the pfet rings' metal 0.75 to 0.98 above the centre.
set width 9.96
set height 11.39
set x_sense 1.23
set y_sense 3.395
set x_out 7.79
set y_n 1.395
set y_p 8.03
set x_hold 2.98
set y_pull 10.26
set x_pull 4.98

# nfets, ring at the bottom on the VSS rail
set nfet {topc 1 botc 0 viagb 100}
place xsense sky130_fd_pr__nfet_01v8 $x_sense $y_sense w 5 l 0.5 nf 1 {*}$nfet
place xn sky130_fd_pr__nfet_01v8 $x_out $y_n w 1 l 0.15 nf 1 {*}$nfet

# pfets, rings on top
set pfet {topc 0 botc 1 viagt 100}
place xhold sky130_fd_pr__pfet_01v8_lvt $x_hold $y_p w 0.42 l 4 nf 1 {*}$pfet
place xp sky130_fd_pr__pfet_01v8 $x_out $y_p w 0.42 l 0.5 nf 1 {*}$pfet
place xpull sky130_fd_pr__pfet_01v8_lvt $x_pull $y_pull w 0.42 l 8 nf 1 {*}$pfet
rect nwell 0 [expr {$y_p - 1.13}] $width $height

# rails
rect metal1 0 0 $width 0.43
rect metal1 0 11.0 $width $height

# VSS: sources down to the rail
rect metal1 [expr {$x_sense - 0.51}] 0.3 [expr {$x_sense - 0.28}] 0.8
rect metal1 [expr {$x_out - 0.335}] 0.3 [expr {$x_out - 0.105}] 0.8

# VDD: middle row sources to their rings, rings over to a strap on the right, XPULL's source on it
rect metal1 [expr {$x_hold - 2.26}] 8.3 [expr {$x_hold - 2.03}] 8.9
rect metal1 [expr {$x_out + 0.28}] 8.3 [expr {$x_out + 0.51}] 8.9
rect metal1 [expr {$x_hold + 2.69}] [expr {$y_p + 0.75}] [expr {$x_out - 0.94}] [expr {$y_p + 0.98}]
rect metal1 [expr {$x_out + 0.94}] [expr {$y_p + 0.75}] 9.5 [expr {$y_p + 0.98}]
rect metal1 9.12 [expr {$y_p + 0.75}] 9.5 $height
rect metal1 [expr {$x_pull + 4.03}] 10.2 9.5 $height

# UNDER: a met2 bar between the rows, down from the XPULL and XHOLD drains, up from XSENSE's,
# and the XN and XP gates on one met1 line
set y_under 6.5
rect metal2 [expr {$x_pull - 4.275}] [expr {$y_under - 0.13}] [expr {$x_out + 0.13}] [expr {$y_under + 0.13}]
via [expr {$x_pull - 4.145}] [expr {$y_pull + 0.18}]
rect metal2 [expr {$x_pull - 4.275}] [expr {$y_under - 0.13}] [expr {$x_pull - 4.015}] [expr {$y_pull + 0.37}]
via [expr {$x_hold + 2.145}] [expr {$y_p + 0.18}]
rect metal2 [expr {$x_hold + 2.015}] [expr {$y_under - 0.13}] [expr {$x_hold + 2.275}] [expr {$y_p + 0.37}]
via [expr {$x_sense + 0.395}] 5.3
rect metal2 [expr {$x_sense + 0.265}] 5.11 [expr {$x_sense + 0.525}] [expr {$y_under + 0.13}]
rect metal1 [expr {$x_out - 0.145}] [expr {$y_n + 0.505}] [expr {$x_out + 0.145}] [expr {$y_p - 0.235}]
via $x_out $y_under

# RSTB: XN drain out to a trunk on the right edge, up to the XP drain and the XHOLD gate
via [expr {$x_out + 0.22}] 1.2
rect metal2 [expr {$x_out + 0.09}] 1.07 $width 1.33
rect metal2 [expr {$width - 0.3}] 1.07 $width [expr {$y_p + 0.31}]
via [expr {$x_out - 0.395}] [expr {$y_p + 0.18}]
rect metal2 6.62 [expr {$y_p + 0.05}] $width [expr {$y_p + 0.31}]
rect metal1 [expr {$x_hold + 1.98}] [expr {$y_p - 0.465}] 6.88 [expr {$y_p - 0.235}]
via 6.75 [expr {$y_p - 0.35}]
rect metal2 6.62 [expr {$y_p - 0.54}] 6.88 [expr {$y_p + 0.31}]

# VRING: a column on the left edge from the XSENSE gate to the XPULL gate
set y_gate [expr {$y_sense + 2.62}]
via_bar [expr {$x_sense - 0.04}] $y_gate
rect metal2 0 [expr {$y_gate - 0.13}] [expr {$x_sense + 0.09}] [expr {$y_gate + 0.13}]
rect metal2 0 [expr {$y_gate - 0.13}] 0.3 [expr {$y_pull - 0.15}]
via 0.15 [expr {$y_pull - 0.35}]
rect metal1 0.02 [expr {$y_pull - 0.465}] [expr {$x_pull - 3.9}] [expr {$y_pull - 0.235}]

# ports in the subcircuit's order
pin VDD 1 metal1 0 11.0 $width $height
pin VRING 2 metal2 0 [expr {$y_gate + 1.5}] 0.3 [expr {$y_gate + 1.9}]
pin RSTB 3 metal2 [expr {$width - 0.3}] 4.4 $width 4.8
pin VSS 4 metal1 0 0 $width 0.43

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"

writeall force
gds write safro_detect.gds
quit -noprompt
