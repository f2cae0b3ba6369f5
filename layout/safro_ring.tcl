# safro_ring: five stages folded 1 5 2 4 3 in one row, shifter copies in a row above

load safro_ring

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 and via2 centred on a point, metal stretched along y for the directional enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a thin horizontal met1 bus: met1 stretched along x instead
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

# device by the centre of its guard ring, turned clockwise by turn degrees
proc device {name type x y turn args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name guard 1 full_metal 1 {*}$args
    select cell $name
    if {$turn} { rotate $turn }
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

# Gate contacts of the pull-ups and pull-downs face the channel between them, and the
# copies' face one another. The generator calls the middle strip of an nf 2 device and
# the right strip of an nf 1 device the source. A strip that only goes to its own ring
# gets no met1 and is tied in local interconnect, and the others get met1 only at the
# end where their via lands (+ bottom, - top), which keeps the ring nodes off the long
# parallel metal of the neighbouring strips.
set pullup {l 0.35 nf 2 topc 0 botc 1 viasrc +20 viadrn 0}
set copyup {l 0.35 nf 2 topc 1 botc 0 viasrc -25 viadrn 0}
set pulldown {l 0.15 nf 1 topc 1 botc 0 viasrc -15 viadrn -15}
set dummy {l 0.35 nf 2 topc 0 botc 1}

# Rows by ring centre line. Rings stack 0.5 apart, and the pull-ups and the copy pfets
# abut in x and share the ring side that carries VRING. Offsets from a device centre
# below are the generated cells': contact strips end 0.155 past the diffusion on the
# side away from the gate contact, and gate pads start 0.005 past it. An unturned nf 1
# nfet's ring centre line lies w / 2 + 0.63 above and below the device centre.
set w_pulldown 4
set w_starve 1.6
set l_starve 0.5
proc half_height {w} { return [expr {$w / 2.0 + 0.63}] }

set gap 0.5
set channel 2.75
set column_pitch 2.42
set y_ntop 18.2
set y_pulldown [expr {$y_ntop - [half_height $w_pulldown]}]
set y_bypass [expr {$y_ntop + $gap + [half_height 0.42]}]
set y_starve [expr {$y_pulldown - [half_height $w_pulldown] - $gap - [half_height $w_starve]}]
set y_floor [expr {$y_starve - [half_height $w_starve] - $gap - 4.715}]
set y_vc [expr {$y_starve - $w_starve / 2.0 - 0.12}]
set y_pbot [expr {$y_ntop + $channel}]
set y_ptop [expr {$y_pbot + 5.06}]
set y_copyup [expr {$y_ptop + 1.655}]
set y_nwell [expr {$y_ptop + 3.31 + 0.265}]
set y_copydown [expr {$y_nwell + 0.3 + 0.84}]
set y_copypair [expr {$y_copydown + 0.84 + $gap + 1.63}]
set y_copypairb [expr {$y_copypair + 1.63 + $gap + 1.63}]

# Stage columns, in the fold's order. Each column also holds the bypass of the stage
# before, whose gate is this stage's output, so that a ring node only joins two
# neighbouring columns and the STARVED node of the stage before takes the long way.
set order {1 5 2 4 3}
set x_dummy_left 2.6
foreach stage $order index {1 2 3 4 5} {
    set column($stage) [expr {$x_dummy_left + $index * $column_pitch}]
}
set x_dummy_right [expr {$column(3) + $column_pitch}]

# Node tracks in three rows over the channel, and STARVED tracks in three rows over the
# floors. A node runs from the OUT lane of its driver to the IN link of its load, and
# the shorter ones run on past that column so that every node track is as long as P5's.
set row_node(1) 2.575; set row_node(3) 2.575
set row_node(2) 0.175; set row_node(4) 0.175
set row_node(5) 1.375
set row_starved(5) 3.5; set row_starved(2) 3.5
set row_starved(1) 2.5; set row_starved(3) 2.5
set row_starved(4) 1.5
set length [expr {2 * $column_pitch + 0.6}]
foreach stage {1 2 3 4 5} {
    set load [expr {$stage % 5 + 1}]
    set x_out $column($stage)
    set x_in [expr {$column($load) - 0.6}]
    set y [expr {$y_ntop + $row_node($load)}]
    set x1 [expr {min($x_out, $x_in) - 0.19}]
    set x2 [expr {max($x_out, $x_in) + 0.19}]
    if {$x2 - $x1 < $length + 0.38} {
        if {$x1 + $x2 < 2 * $column(2)} { set x1 [expr {$x2 - $length - 0.38}] } else { set x2 [expr {$x1 + $length + 0.38}] }
    }
    # P1's stub lies in the empty left end, where it crosses none of the lanes that load
    # the other stubs, so it also runs on to the right to keep P1 level with the others.
    if {$load == 1} { set x2 [expr {$x2 + 1.4}] }
    rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    set track($load) $y
    set track_end($load) $x2

    set x_lane [expr {$column($stage) + 0.44}]
    set x_bypass [expr {$column($load) + 1.27}]
    set y [expr {$y_floor + $row_starved($stage)}]
    rect metal3 [expr {min($x_lane, $x_bypass) - 0.19}] [expr {$y - 0.17}] [expr {max($x_lane, $x_bypass) + 0.19}] [expr {$y + 0.17}]
    set starved($stage) $y
}

proc stage {stage xs} {
    global pullup pulldown w_pulldown w_starve l_starve y_ntop y_pulldown y_bypass y_starve y_floor y_vc y_pbot track starved
    set out [expr {$stage % 5 + 1}]
    set before [expr {($stage + 3) % 5 + 1}]
    set xn [expr {$xs + 0.22}]
    set xd [expr {$xs + 0.44}]
    set x_in [expr {$xs - 0.6}]
    set x_lane [expr {$xs + 1.27}]

    # The starve's right strip stays on the STARVED lane at xd whatever its length, and its
    # ring grows to the left.
    set x_starve [expr {$xd - $l_starve / 2.0 - 0.145}]

    device xpullup$stage pfet_01v8_lvt $xs [expr {$y_pbot + 2.53}] 0 w 3.75 {*}$pullup
    device xpulldown$stage nfet_01v8_lvt $xn $y_pulldown 0 w $w_pulldown {*}$pulldown
    device xbypass$before nfet_01v8 [expr {$xs + 0.66}] $y_bypass 0 w 0.42 l 0.15 nf 1 topc 1 botc 0 viadrn 0
    device xstarve$stage nfet_01v8_lvt $x_starve $y_starve 0 w $w_starve l $l_starve nf 1 topc 0 botc 1 viadrn 0
    device xfloor$stage nfet_01v8 [expr {$xs + 0.595}] $y_floor 90 w 0.42 l 8 nf 1 topc 1 botc 0 viasrc 0

    # pull-up sources to the VRING ring sides
    rect locali [expr {$xs - 1.295}] [expr {$y_pbot + 2.3}] [expr {$xs - 0.555}] [expr {$y_pbot + 3.1}]
    rect locali [expr {$xs + 0.555}] [expr {$y_pbot + 2.3}] [expr {$xs + 1.295}] [expr {$y_pbot + 3.1}]

    # OUT from the pull-up drain to the pull-down drain, the bypass gate on the way
    via1 $xs [expr {$y_pbot + 1.1}]
    via1 $xs [expr {$y_ntop - 1.1}]
    rect metal2 [expr {$xs - 0.13}] [expr {$y_ntop - 1.29}] [expr {$xs + 0.13}] [expr {$y_pbot + 1.29}]
    rect metal1 [expr {$xs - 0.13}] [expr {$y_bypass + 0.215}] [expr {$xs + 0.805}] [expr {$y_bypass + 0.445}]
    via1 $xs [expr {$y_bypass + 0.33}]
    via2 $xs $track($out)

    # IN: gate buses above and below the channel, joined by a link
    rect metal1 [expr {$x_in - 0.13}] [expr {$y_pbot + 0.40}] [expr {$xs + 0.475}] [expr {$y_pbot + 0.63}]
    rect metal1 [expr {$x_in - 0.13}] [expr {$y_ntop - 0.625}] [expr {$xn + 0.145}] [expr {$y_ntop - 0.395}]
    rect metal1 [expr {$x_in - 0.13}] [expr {$y_ntop - 0.625}] [expr {$x_in + 0.13}] [expr {$y_pbot + 0.63}]
    via1 $x_in $track($stage)
    via2 $x_in $track($stage)

    # STARVED of this stage: pull-down source down to the starve and floor drains
    via1 $xd [expr {$y_ntop - 1.1}]
    via1 $xd [expr {$y_starve + 0.155}]
    via1 $xd [expr {$y_floor + 4.145}]
    rect metal2 [expr {$xd - 0.13}] [expr {$starved($stage) - 0.19}] [expr {$xd + 0.13}] [expr {$y_ntop - 0.91}]
    via2 $xd $starved($stage)

    # STARVED of the stage before, from the bypass drain down to its track
    via1 [expr {$xs + 0.88}] [expr {$y_bypass - 0.155}]
    rect metal2 [expr {$xs + 0.75}] [expr {$y_bypass - 0.345}] [expr {$x_lane + 0.13}] [expr {$y_bypass + 0.035}]
    rect metal2 [expr {$x_lane - 0.13}] [expr {$starved($before) - 0.19}] [expr {$x_lane + 0.13}] [expr {$y_bypass + 0.035}]
    via2 $x_lane $starved($before)

    # VC from the starve gate, up to its met3 line
    rect metal1 [expr {$x_in - 0.13}] [expr {$y_vc - 0.115}] [expr {$x_starve + 0.145}] [expr {$y_vc + 0.115}]
    via1 $x_in $y_vc
    via2 $x_in $y_vc

    # floor gate to the VRING line
    via1 [expr {$xs + 0.925}] $y_floor

    # VSS: sources to their rings, floor source to its ring, rings to one another
    rect locali [expr {$xs - 0.215}] [expr {$y_bypass - 0.3}] [expr {$xs + 0.5}] $y_bypass
    rect locali [expr {$x_starve - $l_starve / 2.0 - 0.8}] [expr {$y_starve - 0.2}] [expr {$x_starve - $l_starve / 2.0 - 0.045}] [expr {$y_starve + 0.2}]
    rect locali [expr {$xs + 0.31}] [expr {$y_floor - 4.8}] [expr {$xs + 0.6}] [expr {$y_floor - 4.1}]
    rect locali [expr {$xs + 0.925}] [expr {$y_floor + 4.7}] [expr {$xs + 1.095}] [expr {$y_bypass - 0.75}]
}

# shifter copy above its stage
proc copy {stage xs} {
    global copyup y_pbot y_copyup y_copydown y_copypair y_copypairb
    set x_in [expr {$xs + 0.65}]
    device xcopyup$stage pfet_01v8_lvt $xs $y_copyup 0 w 2 {*}$copyup
    device xcopydown$stage nfet_01v8_lvt [expr {$xs - 0.345}] $y_copydown 0 w 0.42 l 0.4 nf 1 topc 0 botc 1 viadrn 0
    device xcopypair$stage nfet_01v8_lvt $xs $y_copypair 0 w 2 l 0.15 nf 1 topc 0 botc 1 viasrc 0 viadrn 0
    device xcopypairb$stage nfet_01v8_lvt $xs $y_copypairb 0 w 2 l 0.15 nf 1 topc 0 botc 1 viasrc 0 viadrn 0

    # sources to the VRING ring sides
    rect locali [expr {$xs - 1.295}] [expr {$y_copyup - 0.6}] [expr {$xs - 0.555}] [expr {$y_copyup + 0.2}]
    rect locali [expr {$xs + 0.555}] [expr {$y_copyup - 0.6}] [expr {$xs + 1.295}] [expr {$y_copyup + 0.2}]

    # IN: copy gates, then down past the pull-up to its gate bus
    rect metal1 [expr {$xs - 0.475}] [expr {$y_copyup + 1.025}] [expr {$x_in + 0.19}] [expr {$y_copyup + 1.255}]
    rect metal1 [expr {$xs - 0.475}] [expr {$y_copyup + 1.025}] [expr {$xs - 0.165}] [expr {$y_copydown - 0.215}]
    rect metal1 [expr {$xs - 0.145}] [expr {$y_copypair - 1.235}] [expr {$x_in + 0.19}] [expr {$y_copypair - 1.005}]
    rect metal1 [expr {$xs + 0.475}] [expr {$y_pbot + 0.40}] [expr {$x_in + 0.19}] [expr {$y_pbot + 0.63}]
    via1_bus $x_in [expr {$y_pbot + 0.515}]
    via1_bus $x_in [expr {$y_copyup + 1.14}]
    via1_bus $x_in [expr {$y_copypair - 1.12}]
    rect metal2 [expr {$x_in - 0.13}] [expr {$y_pbot + 0.325}] [expr {$x_in + 0.13}] [expr {$y_copypair - 0.93}]

    # COPY from the copy drains to the gate of the pair's other half
    via1 $xs [expr {$y_copyup + 0.6}]
    via1 $xs [expr {$y_copydown + 0.155}]
    via1 $xs [expr {$y_copypairb - 1.25}]
    rect metal2 [expr {$xs - 0.13}] [expr {$y_copyup + 0.41}] [expr {$xs + 0.13}] [expr {$y_copypairb - 1.06}]

    # VSS: sources and the pair to their rings, rings up to the substrate ring
    rect locali [expr {$xs - 1.345}] $y_copydown [expr {$xs - 0.6}] [expr {$y_copydown + 0.3}]
    foreach y [list $y_copypair $y_copypairb] {
        rect locali [expr {$xs - 0.875}] [expr {$y - 0.3}] [expr {$xs - 0.2}] [expr {$y + 0.3}]
        rect locali [expr {$xs + 0.2}] [expr {$y - 0.3}] [expr {$xs + 0.875}] [expr {$y + 0.3}]
    }
}

foreach stage $order {
    stage $stage $column($stage)
    if {$stage != 5} { copy $stage $column($stage) }
}

# End dummies, every terminal on the body net: the pfet's strips up to its ring strap and
# its gates to its lower ring side, the nfet's gate and strips to its ring.
foreach side {left right} xd [list $x_dummy_left $x_dummy_right] {
    device xdummyp$side pfet_01v8_lvt $xd [expr {$y_pbot + 2.53}] 0 w 3.75 {*}$dummy
    device xdummyn$side nfet_01v8_lvt [expr {$xd + 0.22}] $y_pulldown 0 w $w_pulldown l 0.15 nf 1 topc 1 botc 0
    foreach dx {-0.755 -0.115 0.525} {
        rect metal1 [expr {$xd + $dx}] [expr {$y_pbot + 4.5}] [expr {$xd + $dx + 0.23}] $y_ptop
    }
    rect locali [expr {$xd - 0.475}] [expr {$y_pbot - 0.085}] [expr {$xd + 0.475}] [expr {$y_pbot + 0.6}]
    rect metal1 [expr {$xd - 0.475}] [expr {$y_pbot + 0.40}] [expr {$xd + 0.475}] [expr {$y_pbot + 0.63}]
    set xn [expr {$xd + 0.22}]
    rect locali [expr {$xn - 0.145}] [expr {$y_ntop - 0.595}] [expr {$xn + 0.145}] [expr {$y_ntop + 0.085}]
    rect metal1 [expr {$xn - 0.145}] [expr {$y_ntop - 0.625}] [expr {$xn + 0.145}] [expr {$y_ntop - 0.3}]
    rect locali [expr {$xn - 0.875}] [expr {$y_pulldown - 0.3}] [expr {$xn - 0.2}] [expr {$y_pulldown + 0.3}]
    rect locali [expr {$xn + 0.2}] [expr {$y_pulldown - 0.3}] [expr {$xn + 0.875}] [expr {$y_pulldown + 0.3}]
}

# one n-well under both pfet rows
set x_left [expr {$x_dummy_left - 1.475}]
set x_right [expr {$x_dummy_right + 1.475}]
rect nwell $x_left [expr {$y_pbot - 0.265}] $x_right $y_nwell

# VRING rail on the shared ring sides, one strip of contacts over the whole row, and the
# line to the floor gates down the left end
box values [um [expr {$x_dummy_left - 1.21}]] [um [expr {$y_ptop - 0.085}]] [um [expr {$x_dummy_right + 1.21}]] [um [expr {$y_ptop + 0.085}]]
sky130::mcon_draw
via1 $x_dummy_left $y_ptop
rect metal2 [expr {$x_dummy_left - 0.13}] [expr {$y_floor - 0.13}] [expr {$x_dummy_left + 0.13}] $y_ptop
rect metal2 [expr {$x_dummy_left - 0.13}] [expr {$y_floor - 0.13}] [expr {$column(3) + 1.055}] [expr {$y_floor + 0.13}]

# VC line
set x_edge [expr {$x_left - 0.8}]
rect metal3 $x_edge [expr {$y_vc - 0.17}] [expr {$column(3) - 0.41}] [expr {$y_vc + 0.17}]

# substrate ring on VSS, strapped in met1 along the bottom
set y_bottom [expr {$y_floor - 4.715 - 0.6}]
set y_top [expr {$y_copypairb + 1.63 + 0.6}]
box values [um $x_edge] [um $y_bottom] [um [expr {$x_right + 0.8}]] [um $y_top]
sky130::subconn_guard_draw
box values [um [expr {$x_edge + 0.4}]] [um [expr {$y_bottom - 0.085}]] [um [expr {$x_right + 0.4}]] [um [expr {$y_bottom + 0.085}]]
sky130::mcon_draw
foreach stage $order {
    set xs $column($stage)
    rect locali [expr {$xs + 0.31}] $y_bottom [expr {$xs + 0.6}] [expr {$y_floor - 4.7}]
    if {$stage != 5} {
        rect locali [expr {$xs - 0.875}] [expr {$y_copydown + 0.75}] [expr {$xs - 0.705}] $y_top
    }
}
rect locali $x_edge [expr {$y_ntop - 2.2}] [expr {$x_dummy_left - 0.655}] [expr {$y_ntop - 2.0}]
rect locali [expr {$x_dummy_right + 0.925}] [expr {$y_ntop - 2.2}] [expr {$x_right + 0.8}] [expr {$y_ntop - 2.0}]

# ports in the subcircuit's order
pin VRING 1 metal1 [expr {$x_dummy_left - 1.2}] [expr {$y_ptop - 0.115}] [expr {$x_dummy_right + 1.2}] [expr {$y_ptop + 0.115}]
pin VC 2 metal3 $x_edge [expr {$y_vc - 0.17}] [expr {$x_edge + 0.4}] [expr {$y_vc + 0.17}]
foreach node {1 2 3 4 5} {
    pin P$node [expr {$node + 2}] metal3 [expr {$track_end($node) - 0.4}] [expr {$track($node) - 0.17}] $track_end($node) [expr {$track($node) + 0.17}]
}
pin VSS 8 metal1 [expr {$x_edge + 0.4}] [expr {$y_bottom - 0.1}] [expr {$x_right + 0.4}] [expr {$y_bottom + 0.1}]

# port heights for the top, which follow the device sizes
set heights [open safro_ring_ports.tcl w]
puts $heights "set ring_y_vc $y_vc"
puts $heights "set ring_y_vss $y_bottom"
close $heights

select top cell
writeall force
gds write safro_ring.gds
quit -noprompt
