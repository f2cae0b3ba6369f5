# safro_rail: MIM arrays on one VSS bottom plate, follower and resistors in the top left corner

load safro_rail

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias centred on a point, metal stretched for the directional enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1_bus {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# cell moved so that the centre of its drawn extent lands on x y
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - [magic::i2u [expr {($x1 + $x2) / 2.0}]]}]]
    move n [um [expr {$y - [magic::i2u [expr {($y1 + $y2) / 2.0}]]}]]
    select clear
}

proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    centre $name $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# grid of 30 x 30 MIM units, four columns by three rows
# The generator's array pitch is 33.06 by 31.6 um. The top-left place of the grid holds
# the follower and the resistors.
set pitch_x 33.06
set pitch_y 31.6
foreach column {1 2 3 4} { set cx($column) [expr {15.93 + ($column - 1) * $pitch_x}] }
set ry(1) 15.8
set ry(2) [expr {$ry(1) + $pitch_y}]
set ry(3) 80.6
set right [expr {$cx(4) + 15.93}]
set top 97.4

# capacitors
# C_F is the 3 x 2 block bottom left, C_D its 1 x 2 neighbour and the 3 x 1 row on top.
set unit {w 30 l 30}
place xcfilter cap_mim_m3_1 $cx(2) [expr {($ry(1) + $ry(2)) / 2}] {*}$unit nx 3 ny 2
place xcdecouple_side cap_mim_m3_1 $cx(4) [expr {($ry(1) + $ry(2)) / 2}] {*}$unit nx 1 ny 2
place xcdecouple_top cap_mim_m3_1 $cx(3) $ry(3) {*}$unit nx 3 ny 1

# VSS bottom plate, one met3 sheet under every unit, up to the VSS port
# The column up to the port keeps 1.34 um from the top row's MIM layer, clear of the plate's edge.
rect metal3 0 0.6 $right [expr {$ry(2) + 15.2}]
rect metal3 [expr {$cx(2) - 15.93}] [expr {$ry(2) + 15.2}] $right [expr {$ry(3) + 15.2}]
rect metal3 [expr {$cx(2) - 20.09}] [expr {$ry(2) + 15.2}] [expr {$cx(2) - 17.09}] $top

# VG on the C_F top plates: stubs up to a met4 bar in the gap under the top row
# Each array also brings its bottom plates up to met4 in straps that end on its edges, so the
# bars here and on the top edge keep 0.4 um clear of the array edges.
set y_gap [expr {$ry(2) + 15.8}]
foreach column {1 2 3} {
    rect metal4 [expr {$cx($column) - 0.99}] $y_gap [expr {$cx($column) - 0.47}] [expr {$y_gap + 1.6}]
}
rect metal4 3.2 [expr {$y_gap + 0.4}] [expr {$cx(3) - 0.47}] [expr {$y_gap + 1.6}]

# VRING on the C_D top plates: side block up to the top row, top row up to a bar on the top edge
rect metal4 [expr {$cx(4) - 0.99}] $y_gap [expr {$cx(4) - 0.47}] [expr {$ry(3) - 14.6}]
foreach column {2 3 4} {
    rect metal4 [expr {$cx($column) - 0.99}] [expr {$ry(3) + 14.5}] [expr {$cx($column) - 0.47}] $top
}

# follower in a deep n-well, reference filter resistor to its left, bleed to its right
# Offsets from a device centre below are the generated cells'. The nfet's strips sit 1.29
# apart from 4.845 below to 5.155 above its centre, its gate pads 5.005 to 5.235 below and
# its guard ring 5.545 to 5.715 above. R_F's pads lie 1.495 to 3.6 from its centre and the
# bleed's 12.445 to 14.55, its strips 0.83 apart. R_F has no guard ring of its own, because the
# bleed's ring is the block's one substrate tap.
set xf 11.2
set yf 86.0
set well_x 6.2
set well_y 7.6
set xr 1.8
set y_gate [expr {$yf - 5.12}]
set yr [expr {$y_gate + 2.5475}]
set xb 29.0
set yb 79.8

place xfollower nfet_01v8_lvt $xf $yf w 10 l 1 nf 6 guard 1 full_metal 1 topc 0 botc 1
place xrfilter res_high_po_1p41 $xr $yr w 1.41 l 3.1 guard 0
place xrbleed res_high_po_0p35 $xb $yb w 0.35 l 25 nx 4 guard 1

box values [um [expr {$xf - $well_x}]] [um [expr {$yf - $well_y}]] [um [expr {$xf + $well_x}]] [um [expr {$yf + $well_y}]]
sky130::deep_nwell_draw

# VG: R_F's lower pad along the gate bar, down to the C_F bar, up to the top edge
rect metal1 $xr [expr {$y_gate - 0.115}] [expr {$xf + 3.705}] [expr {$y_gate + 0.115}]
set x_vg 3.65
via1_bus $x_vg $y_gate
rect metal2 [expr {$x_vg - 0.25}] [expr {$y_gap + 1.9}] [expr {$x_vg + 0.25}] $top
rect metal3 [expr {$x_vg - 0.4}] [expr {$y_gap + 1.9}] [expr {$x_vg + 0.4}] [expr {$y_gap + 2.9}]
rect metal4 [expr {$x_vg - 0.45}] [expr {$y_gap + 1.0}] [expr {$x_vg + 0.45}] [expr {$y_gap + 2.9}]
via2 $x_vg [expr {$y_gap + 2.4}]
via3 $x_vg [expr {$y_gap + 2.4}]

# VREF from R_F's upper pad
via1 $xr [expr {$yr + 2.5475}]
rect metal2 [expr {$xr - 0.5}] [expr {$yr + 2.4}] [expr {$xr + 0.5}] $top

# header below the follower, turned so that its fingers run along x
# The generated cell is turned clockwise, which leaves its strips 0.48 apart with the drain in the
# middle, one gate pad 10.32 out at each end (left above, right below the drain) and the guard
# ring's met1 side 1.05 below the centre. The pads' met1 loop passes over the top.
set xh 14.4
set yh 69.5
place xheader pfet_01v8 $xh $yh w 20 l 0.15 nf 2 guard 1 full_metal 1 viagr 100
select cell xheader
clockwise 90
centre xheader $xh $yh
set y_drain_bar [expr {$yh + 1.4}]
set y_loop [expr {$yh + 2.1}]

# sources and the n-well ring on met2 stubs, joined in met3
foreach dx {-8.8 -4.4 0 4.4 8.8} {
    set x [expr {$xh + $dx}]
    foreach dy {-1.05 -0.48 0.48} { via1_bus $x [expr {$yh + $dy}] }
    rect metal2 [expr {$x - 0.13}] [expr {$yh - 1.24}] [expr {$x + 0.13}] [expr {$yh + 0.67}]
    via2 $x $yh
}
rect metal3 [expr {$xh - 9.0}] [expr {$yh - 0.3}] [expr {$xh + 9.0}] [expr {$yh + 0.3}]

# drain stubs up to a met2 bar above the well
# The bar stops short of x = 7.0, where RUNB rises.
foreach dx {-6.6 -2.2 2.2 6.6} {
    set x [expr {$xh + $dx}]
    via1_bus $x $yh
    rect metal2 [expr {$x - 0.13}] $yh [expr {$x + 0.13}] $y_drain_bar
}
rect metal2 [expr {$xh - 6.73}] [expr {$y_drain_bar - 0.2}] [expr {$xh + 6.73}] [expr {$y_drain_bar + 0.2}]

# RUNB: both gate pads, the loop, then a met2 column to the top edge
rect metal1 [expr {$xh - 11.515}] [expr {$yh + 0.125}] [expr {$xh - 10.205}] [expr {$yh + 0.355}]
rect metal1 [expr {$xh + 10.205}] [expr {$yh - 0.355}] [expr {$xh + 11.515}] [expr {$yh - 0.125}]
rect metal1 [expr {$xh - 11.515}] [expr {$yh + 0.125}] [expr {$xh - 11.285}] [expr {$y_loop + 0.115}]
rect metal1 [expr {$xh + 11.285}] [expr {$yh - 0.355}] [expr {$xh + 11.515}] [expr {$y_loop + 0.115}]
rect metal1 [expr {$xh - 11.515}] [expr {$y_loop - 0.115}] [expr {$xh + 11.515}] [expr {$y_loop + 0.115}]
set x_runb 7.0
via1_bus $x_runb $y_loop
rect metal2 [expr {$x_runb - 0.25}] $y_loop [expr {$x_runb + 0.25}] $top

# VD: follower drains on a met2 bar, down to the header's drains
foreach dx {-2.58 0 2.58} { via1 [expr {$xf + $dx}] $yf }
rect metal2 [expr {$xf - 2.71}] [expr {$yf - 0.25}] [expr {$xf + 2.71}] [expr {$yf + 0.25}]
rect metal2 [expr {$xf + 1.3}] [expr {$y_drain_bar - 0.2}] [expr {$xf + 2.1}] $yf

# VDD: port on met2, a met3 column over the follower down to the header's sources
rect metal2 [expr {$xf - 1}] [expr {$top - 2}] [expr {$xf + 1}] $top
via2 $xf [expr {$top - 1}]
rect metal3 [expr {$xf - 0.4}] $yh [expr {$xf + 0.4}] [expr {$top - 0.6}]

# VRING: sources up to the p-well guard ring, then a met1 plate to the deep n-well's ring
foreach dx {-3.87 -1.29 1.29 3.87} {
    rect metal1 [expr {$xf + $dx - 0.115}] [expr {$yf + 5.1}] [expr {$xf + $dx + 0.115}] [expr {$yf + 5.6}]
}
box values [um [expr {$xf - 3.9}]] [um [expr {$yf + 5.545}]] [um [expr {$xf + 3.9}]] [um [expr {$yf + 5.715}]]
sky130::mcon_draw
set y_ring [expr {$yf + $well_y + 0.03}]
box values [um [expr {$xf - 3.9}]] [um [expr {$y_ring - 0.085}]] [um [expr {$xf + 3.9}]] [um [expr {$y_ring + 0.085}]]
sky130::mcon_draw
rect metal1 [expr {$xf - 4.2}] [expr {$yf + 5.45}] [expr {$xf + 4.2}] [expr {$y_ring + 0.145}]

set x_vring [expr {$xf + 3.5}]
via1 [expr {$x_vring - 0.5}] [expr {$yf + 6.6}]
via1 [expr {$x_vring + 0.5}] [expr {$yf + 6.6}]
rect metal2 [expr {$x_vring - 1}] [expr {$yf + 6.4}] [expr {$x_vring + 1}] $top
rect metal3 [expr {$x_vring - 0.5}] [expr {$top - 1.2}] [expr {$x_vring + 0.5}] $top
via2 $x_vring [expr {$top - 0.6}]
via3 $x_vring [expr {$top - 0.6}]
rect metal4 [expr {$x_vring - 0.3}] [expr {$top - 1.2}] [expr {$cx(4) - 0.47}] $top

# bleed: four strips in series, VRING on the first and VSS on the last, both at the top
set pad_top [expr {$yb + 13.8}]
set pad_bottom [expr {$yb - 13.45}]
rect metal1 [expr {$xb - 1.37}] [expr {$pad_bottom - 0.15}] [expr {$xb - 0.29}] [expr {$pad_bottom + 0.15}]
rect metal1 [expr {$xb - 0.54}] [expr {$pad_top - 0.65}] [expr {$xb + 0.54}] [expr {$pad_top - 0.35}]
rect metal1 [expr {$xb + 0.29}] [expr {$pad_bottom - 0.15}] [expr {$xb + 1.37}] [expr {$pad_bottom + 0.15}]

via1 [expr {$xb - 1.245}] $pad_top
rect metal2 [expr {$x_vring + 1}] [expr {$pad_top - 0.2}] [expr {$xb - 1.115}] [expr {$pad_top + 0.2}]

# VSS: last strip and the bleed's guard ring, the only substrate tap, over to the bottom plate
box values [um [expr {$xb + 1.9}]] [um [expr {$pad_top - 0.6}]] [um [expr {$xb + 2.07}]] [um [expr {$pad_top + 0.6}]]
sky130::mcon_draw
rect metal1 [expr {$xb + 1.12}] [expr {$pad_top - 0.3}] [expr {$xb + 2.1}] [expr {$pad_top + 0.3}]
via1 [expr {$xb + 1.245}] $pad_top
via2 [expr {$xb + 1.245}] $pad_top
rect metal3 [expr {$xb + 0.9}] [expr {$pad_top - 0.4}] [expr {$cx(2) - 17.09}] [expr {$pad_top + 0.4}]

# inner net VG, named for the benches but no port
box values [um [expr {$x_vg - 0.25}]] [um [expr {$top - 1}]] [um [expr {$x_vg + 0.25}]] [um $top]
label VG c metal2

# inner net VD, the header's drain, for the bench's drop
box values [um [expr {$xf + 1.3}]] [um [expr {$yf - 1}]] [um [expr {$xf + 2.1}]] [um [expr {$yf - 0.5}]]
label VD c metal2

# ports in the subcircuit's order
pin VDD 1 metal2 [expr {$xf - 1}] [expr {$top - 2}] [expr {$xf + 1}] $top
pin VREF 2 metal2 [expr {$xr - 0.5}] [expr {$top - 2}] [expr {$xr + 0.5}] $top
pin VRING 3 metal2 [expr {$x_vring - 1}] [expr {$top - 2}] [expr {$x_vring + 1}] $top
pin VSS 4 metal3 [expr {$cx(2) - 20.09}] [expr {$top - 1.6}] [expr {$cx(2) - 17.09}] $top
pin RUNB 5 metal2 [expr {$x_runb - 0.25}] [expr {$top - 2}] [expr {$x_runb + 0.25}] $top

select top cell
writeall force
gds write safro_rail.gds
quit -noprompt
