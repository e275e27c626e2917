# np_core drawn from the kit's device generators, placed and wired by this script.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/np_core.tcl
# Writes build/layout/np_core.gds.

# Units and painting

proc u {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Generator cells

proc place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    select cell ${def}_0
    identify $name
    select clear
}

# Pins and the routing channel
#
# Every terminal ends in a via stack on a pin. Pins below the channel rise to it on metal3,
# pins of the MIMs above it drop to it on metal4, and each net has one metal2 track there.

set pins [dict create]

proc pin {net x y side} {
    global pins
    dict lappend pins $net [list $x $y $side]
}

proc stack {x y from to} {
    set layers {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    set sizes {0.26 0.32 0.32}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set index $first} {$index <= $last} {incr index} {
        rect [lindex $layers $index] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set index $first} {$index < $last} {incr index} {
        set half [expr {[lindex $sizes $index] / 2.0}]
        rect [lindex $vias $index] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# MOS devices
#
# Each device gets li straps along its gate contacts, joined on its left, a metal1 strap over
# the odd diffusion strips above it and one over the even strips below it. Returns the
# footprint {x1 y1 x2 y2}.

proc mos {name generator w l nf x y gate drain source} {
    set finger [expr {$w / double($nf)}]
    set thin [expr {$l < 0.3}]
    set alternate [expr {$thin && $nf > 1}]
    set pfet [string match pfet* $generator]
    if {$thin} {
        set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set offset [expr {$alternate ? 0.0 : ($pfet ? 0.18 : 0.155)}]
    set gap [expr {$pfet ? 0.235 : 0.19}]

    # origin placed so that the footprint starts at x, y
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set xn [expr {$nf / 2.0 * $pitch}]
    set ox [expr {$x - ($x0 - 0.95)}]
    set bottom [expr {-$finger / 2.0 + $offset}]
    set oy [expr {$y - ($bottom - 1.5)}]
    place $name $generator $ox $oy w $finger l $l nf $nf guard 0 topc 0 botc 1 viagate 0

    set x0 [expr {$ox + $x0}]
    set xn [expr {$ox + $xn}]
    set ydb [expr {$oy + $bottom}]
    set ydt [expr {$ydb + $finger}]

    # gate
    rect li [expr {$x0 - 0.95}] [expr {$ydb - $gap - 0.17}] [expr {$xn - 0.05}] [expr {$ydb - $gap}]
    set top [expr {max($ydt, $ydb + 0.6)}]
    if {$alternate} {
        rect li [expr {$x0 - 0.95}] [expr {$ydt + $gap}] [expr {$xn - 0.05}] [expr {$ydt + $gap + 0.17}]
        set top [expr {$ydt + $gap + 0.17}]
    }
    rect li [expr {$x0 - 0.95}] [expr {$ydb - $gap - 0.17}] [expr {$x0 - 0.35}] $top
    set yg [expr {($ydb + $top) / 2.0}]
    rect mcon [expr {$x0 - 0.74}] [expr {$yg - 0.13}] [expr {$x0 - 0.56}] [expr {$yg + 0.13}]
    stack [expr {$x0 - 0.65}] $yg m1 m3
    pin $gate [expr {$x0 - 0.65}] $yg A

    # drain strips up, source strips down
    for {set index 0} {$index <= $nf} {incr index} {
        set xs [expr {$x0 + $index * $pitch}]
        if {$index % 2} {
            rect m1 [expr {$xs - 0.115}] $ydt [expr {$xs + 0.115}] [expr {$ydt + 0.9}]
        } else {
            rect m1 [expr {$xs - 0.115}] [expr {$ydb - 0.9}] [expr {$xs + 0.115}] $ydb
        }
    }
    rect m1 [expr {$x0 + $pitch - 0.115}] [expr {$ydt + 0.9}] [expr {$xn + 1.4}] [expr {$ydt + 1.5}]
    rect m1 [expr {$x0 - 0.115}] [expr {$ydb - 1.5}] [expr {$xn + 2.3}] [expr {$ydb - 0.9}]
    stack [expr {$xn + 1.0}] [expr {$ydt + 1.2}] m1 m3
    pin $drain [expr {$xn + 1.0}] [expr {$ydt + 1.2}] A
    stack [expr {$xn + 1.9}] [expr {$ydb - 1.2}] m1 m3
    pin $source [expr {$xn + 1.9}] [expr {$ydb - 1.2}] A

    return [list $x $y [expr {$xn + 2.4}] [expr {$ydt + 1.5}]]
}

# Poly resistor, terminals on its metal1 end pads
proc resistor {name w l x y top bottom} {
    set half [expr {$w / 2.0}]
    set length [expr {$l / 2.0 + 1.06}]
    set ox [expr {$x + $half}]
    set oy [expr {$y + $length + 1.0}]
    place $name res_generic_po $ox $oy w $w l $l guard 0
    set xl [expr {$ox - $half + 0.6}]
    set xr [expr {$ox + $half - 0.6}]
    stack $xl [expr {$oy + $length}] m1 m3
    pin $top $xl [expr {$oy + $length}] A
    stack $xr [expr {$oy - $length}] m1 m3
    pin $bottom $xr [expr {$oy - $length}] A
    return [list $x $y [expr {$x + $w}] [expr {$oy + $length + 1.0}]]
}

# Tap rings
#
# A ring of tap diffusion under contacts, with one li tab above it that carries the pin.

proc tapring {kind net x1 y1 x2 y2} {
    switch $kind {
        mvp { set diff mvpsd; set contact mvpsc }
        mvn { set diff mvnsd; set contact mvnsc }
        p { set diff psd; set contact psc }
        n { set diff nsd; set contact nsc }
    }
    ring $diff $x1 $y1 $x2 $y2 0.6
    ring $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.36
    set xt [expr {$x1 + 0.8}]
    rect li [expr {$xt - 0.4}] [expr {$y2 - 0.3}] [expr {$xt + 0.4}] [expr {$y2 + 0.8}]
    rect mcon [expr {$xt - 0.13}] [expr {$y2 + 0.35}] [expr {$xt + 0.13}] [expr {$y2 + 0.61}]
    stack $xt [expr {$y2 + 0.48}] m1 m3
    pin $net $xt [expr {$y2 + 0.48}] A
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach item $boxes {
        lassign $item a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# A row of devices from x, each {name generator w l nf gate drain source}; returns their footprints
proc row {x y devices} {
    set boxes {}
    foreach device $devices {
        lassign $device name generator w l nf gate drain source
        set found [mos $name $generator $w $l $nf $x $y $gate $drain $source]
        lappend boxes $found
        set x [expr {[lindex $found 2] + 1.2}]
    }
    return $boxes
}

# A device group in its own tap ring, drawn once the wells are painted, because painting a
# well over tap diffusion turns it into the other type; margin is the space between ring and devices
proc ringed {kind net x y margin devices} {
    set inner [expr {$margin + 0.6}]
    set boxes [row [expr {$x + $inner}] [expr {$y + $inner}] $devices]
    lassign [bounds $boxes] x1 y1 x2 y2
    set x2 [expr {$x2 + $inner}]
    set y2 [expr {$y2 + $inner}]
    global rings
    lappend rings [list $kind $net $x $y $x2 $y2]
    return [list $x $y $x2 $y2]
}

set rings {}
cellname rename (UNNAMED) np_core
load np_core
box values 0 0 0 0

# Output stage and RZP's driver

set base 0.0
set x 0.0

set group [ringed mvn HVDD $x $base 1.5 {{xmp pfet_g5v0d10v5 50 0.5 10 PG OUT HVDD}}]
lassign $group x1 y1 x2 y2
rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
set x [expr {$x2 + 8.0}]

set group [ringed mvp HVSS $x $base 1.5 {{xmn nfet_g5v0d10v5 24 0.5 4 NG OUT HVSS}}]
set x [expr {[lindex $group 2] + 8.0}]

set group [ringed mvn DP $x $base 1.5 {{xrzp_driver pfet_g5v0d10v5 24 0.5 4 VGND gp DP}}]
lassign $group x1 y1 x2 y2
rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
set x [expr {$x2 + 8.0}]

# Pairs and RZN's driver: three isolated p-wells in one deep n-well at GND

set band 2.5
set dnwell_x1 $x
set x [expr {$x + $band + 1.2}]
set wells {}
foreach {net devices} {
    sp {{xrzp_clamp nfet_g5v0d10v5 8 0.5 2 VGND gp sp}
        {xrzp_out nfet_g5v0d10v5 32 0.5 8 gp OUT sp}
        {xrzp_xr nfet_g5v0d10v5 80 0.5 8 gp xr sp}}
    sn {{xrzn_out nfet_g5v0d10v5 72 0.5 8 gn OUT sn}
        {xrzn_xr nfet_g5v0d10v5 44 0.5 8 gn xr sn}}
    XN {{xrzn_driver nfet_g5v0d10v5 40 0.5 8 VGND gn XN}}
} {
    set group [ringed mvp $net $x [expr {$base + $band + 1.2}] 1.5 $devices]
    lappend wells $group
    set x [expr {[lindex $group 2] + 1.2 + 2.5 + 1.2}]
}
lassign [bounds $wells] x1 y1 x2 y2
set dnwell [list $dnwell_x1 $base [expr {$x2 + 1.2 + $band}] [expr {$y2 + 1.2 + $band}]]
lassign $dnwell dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
foreach group $wells {
    lassign $group x1 y1 x2 y2
    box values [u [expr {$x1 - 1.2}]] [u [expr {$y1 - 1.2}]] [u [expr {$x2 + 1.2}]] [u [expr {$y2 + 1.2}]]
    erase nwell
}
tapring mvn VGND [expr {$dx1 + 0.8}] [expr {$dy1 + 0.8}] [expr {$dx2 - 0.8}] [expr {$dy2 - 0.8}]
set x [expr {$dx2 + 8.0}]

# Rail damping resistors on the field
foreach {name top bottom} {xdamp_vdd VDD damp_vdd xdamp_hvdd HVDD damp_hvdd xdamp_hvss damp_hvss HVSS} {
    set found [resistor $name 8.25 1.65 $x $base $top $bottom]
    set x [expr {[lindex $found 2] + 3.0}]
}
set x [expr {$x + 5.0}]

# 1.8 V switches and their drivers: p-well at GND in a deep n-well at VDD

set lv_x1 $x
set x [expr {$x + $band + 1.2}]
set boxes [row [expr {$x}] [expr {$base + $band + 1.2}] {
    {xnor_p1 pfet_01v8 2 0.15 1 TX nor_mid VDD}
    {xnor_p2 pfet_01v8 2 0.15 1 SLEEP receive nor_mid}
    {xinv1_p pfet_01v8 2 0.15 1 receive transmit VDD}
    {xinv2_p pfet_01v8 6 0.15 2 transmit series_gate VDD}
    {xinv3_p pfet_01v8 16 0.15 4 series_gate shunt_gate VDD}
}]
set x [expr {[lindex [bounds $boxes] 2] + 3.0}]
set pwell [ringed p VGND $x [expr {$base + $band + 1.2}] 1.0 {
    {xnor_n1 nfet_01v8 1 0.15 1 TX receive VGND}
    {xnor_n2 nfet_01v8 1 0.15 1 SLEEP receive VGND}
    {xinv1_n nfet_01v8 1 0.15 1 receive transmit VGND}
    {xinv2_n nfet_01v8 3 0.15 1 transmit series_gate VGND}
    {xinv3_n nfet_01v8 8 0.15 2 series_gate shunt_gate VGND}
    {xseries nfet_01v8 50 0.15 10 series_gate xr RXN}
    {xshunt nfet_01v8 240 0.15 48 shunt_gate xr VGND}
    {xmoscap_vdd1 nfet_01v8 150 8 15 VDD VGND VGND}
    {xmoscap_vdd2 nfet_01v8 150 8 15 VDD VGND VGND}
}]
lassign $pwell px1 py1 px2 py2
set lv [list $lv_x1 $base [expr {$px2 + 1.2 + $band}] [expr {$py2 + 1.2 + $band}]]
lassign $lv dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
box values [u [expr {$px1 - 1.2}]] [u [expr {$py1 - 1.2}]] [u [expr {$px2 + 1.2}]] [u [expr {$py2 + 1.2}]]
erase nwell
tapring n VDD [expr {$dx1 + 0.8}] [expr {$dy1 + 0.8}] [expr {$dx2 - 0.8}] [expr {$dy2 - 0.8}]

# tap rings of the device groups
foreach item $rings { tapring {*}$item }

# MIM columns above the channel
#
# Each column holds one MIM near the channel and one above it. A MIM's top plate drops on a
# metal4 lane to its left, its bottom plate (the generator's metal4 strip) on a lane to its right,
# the lower MIM on the inner lanes.

proc mim {name w x y lane_top lane_bottom top bottom} {
    global dry
    if {$dry} {
        global lanes
        lappend lanes $lane_top $top $lane_bottom $bottom
        return
    }
    set ox [expr {$x + $w / 2.0 + 0.93}]
    set oy [expr {$y + $w / 2.0 + 0.2}]
    place $name cap_mim_m3_1 $ox $oy w $w l $w
    set left [expr {$ox - $w / 2.0 - 0.535}]
    set right [expr {$ox + $w / 2.0 + 0.91}]
    rect m4 [expr {$lane_top - 0.25}] [expr {$oy - 0.5}] [expr {$left + 0.6}] [expr {$oy + 0.5}]
    rect m4 [expr {$right - 0.3}] [expr {$oy - 0.5}] [expr {$lane_bottom + 0.25}] [expr {$oy + 0.5}]
    pin $top $lane_top $oy B
    pin $bottom $lane_bottom $oy B
}

proc column {x y lower upper} {
    set widest 0.0
    foreach item [list $lower $upper] {
        if {[llength $item]} { set widest [expr {max($widest, [lindex $item 1])}] }
    }
    set plate [expr {$x + 2.2}]
    set plate_right [expr {$plate + $widest + 1.86}]
    lassign $lower name w top bottom
    mim $name $w $plate $y [expr {$x + 1.4}] [expr {$plate_right + 0.8}] $top $bottom
    if {[llength $upper]} {
        lassign $upper name w2 top bottom
        mim $name $w2 $plate [expr {$y + $w + 0.4 + 2.5}] [expr {$x + 0.4}] [expr {$plate_right + 1.8}] $top $bottom
    }
    return [expr {$plate_right + 2.4}]
}

set row_top -1e9
foreach item [concat $wells [list $dnwell $lv]] {
    set row_top [expr {max($row_top, [lindex $item 3])}]
}
set channel [expr {$row_top + 2.0}]

# Track order, from the devices up: nets of the devices only, then nets that reach the MIMs.
# OUT and xr carry the edge and return currents, up to 30 mA, so they get the widest tracks.
# Each floating gate runs beside its own common node and away from OUT and the rails.
set tracks {
    OUT 12.0 PG 0.5 NG 0.5 DP 0.5 XN 0.5 RXN 0.5 TX 0.5 SLEEP 0.5 xr 8.0
    series_gate 0.5 shunt_gate 0.5 receive 0.5 transmit 0.5 nor_mid 0.5
    HVDD 4.0 HVSS 4.0 VDD 2.0 damp_vdd 1.0 damp_hvdd 1.0 damp_hvss 1.0 VGND 4.0
    sp 0.5 gp 0.5 gn 0.5 sn 0.5
}
set level $channel
set track [dict create]
foreach {net width} $tracks {
    dict set track $net [list [expr {$level + $width / 2.0}] $width]
    set level [expr {$level + $width + 0.8}]
}
set mim_base [expr {$level + 2.0}]

set columns {
    {xdecap_hvdd 30 HVDD VGND} {xdecap_hvss 30 VGND HVSS}
    {xcap_rzp1 22 gp sp} {xdecap_vdd 30 VDD VGND}
    {xcap_rzp2 22 gp sp} {xsnub_vdd1 30 damp_vdd VGND}
    {xcap_rzp3 22 gp sp} {xsnub_vdd2 30 damp_vdd VGND}
    {xcap_rzn 27 gn sn} {xcap_sn 15.7 sn VGND}
    {xsnub_hvdd1 30 damp_hvdd VGND} {xsnub_hvdd2 30 damp_hvdd VGND}
    {xsnub_hvdd3a 28.8 damp_hvdd VGND} {xsnub_hvdd3b 28.8 damp_hvdd VGND}
    {xsnub_hvdd3c 28.8 damp_hvdd VGND} {xsnub_hvdd4a 28.8 damp_hvdd VGND}
    {xsnub_hvdd4b 28.8 damp_hvdd VGND} {xsnub_hvdd4c 28.8 damp_hvdd VGND}
    {xsnub_hvss1 30 VGND damp_hvss} {xsnub_hvss2 30 VGND damp_hvss}
    {xsnub_hvss3a 28.8 VGND damp_hvss} {xsnub_hvss3b 28.8 VGND damp_hvss}
    {xsnub_hvss3c 28.8 VGND damp_hvss} {xsnub_hvss4a 28.8 VGND damp_hvss}
    {xsnub_hvss4b 28.8 VGND damp_hvss} {xsnub_hvss4c 28.8 VGND damp_hvss}
}

# The columns start where no metal3 riser passes a metal3 pad of a MIM drop.
proc risers {} {
    global pins track
    set found {}
    dict for {net items} $pins {
        set yt [lindex [dict get $track $net] 0]
        foreach item $items {
            lassign $item xp yp side
            if {$side eq "A"} { lappend found [list $xp $yt] }
        }
    }
    return $found
}

proc clear {start} {
    global dry lanes columns mim_base track
    set dry 1
    set lanes {}
    set x $start
    foreach {lower upper} $columns { set x [column $x $mim_base $lower $upper] }
    set dry 0
    foreach {xs net} $lanes {
        set ys [lindex [dict get $track $net] 0]
        foreach riser [risers] {
            lassign $riser xp yt
            if {$ys < $yt && abs($xs - $xp) < 0.9} { return 0 }
        }
    }
    return 1
}

set dry 0
set start -1.0
while {![clear $start]} {
    set start [expr {$start + 0.25}]
    if {$start > 30.0} { error "no column offset clears the risers" }
}
set x $start
foreach {lower upper} $columns {
    set x [column $x $mim_base $lower $upper]
}

# Channel: one metal2 track a net, metal3 risers from the devices, metal4 drops from the MIMs

dict for {net found} $pins {
    if {![dict exists $track $net]} { error "net $net has no track" }
    lassign [dict get $track $net] yt width
    set xs {}
    foreach item $found {
        lassign $item xp yp side
        lappend xs $xp
        if {$side eq "A"} {
            rect m3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $yt
            stack $xp $yt m2 m3
        } else {
            rect m4 [expr {$xp - 0.25}] $yp [expr {$xp + 0.25}] $yt
            stack $xp $yt m2 m4
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    rect m2 $x1 [expr {$yt - $width / 2.0}] $x2 [expr {$yt + $width / 2.0}]
}

# Labels on the tracks: ports in the schematic's order, then the inner nets
set index 0
foreach net {OUT RXN PG NG DP XN TX SLEEP HVDD HVSS VDD VGND} {
    incr index
    set found [dict get $pins $net]
    lassign [dict get $track $net] yt width
    set xp [lindex $found 0 0]
    box values [u [expr {$xp - 0.1}]] [u [expr {$yt - 0.1}]] [u [expr {$xp + 0.1}]] [u [expr {$yt + 0.1}]]
    label $net c metal2
    port make $index
}
dict for {net found} $pins {
    if {[lsearch {OUT RXN PG NG DP XN TX SLEEP HVDD HVSS VDD VGND} $net] >= 0} continue
    lassign [dict get $track $net] yt width
    set xp [lindex $found 0 0]
    box values [u [expr {$xp - 0.1}]] [u [expr {$yt - 0.1}]] [u [expr {$xp + 0.1}]] [u [expr {$yt + 0.1}]]
    label $net c metal2
}

select top cell
file mkdir build/layout
gds write build/layout/np_core.gds
quit -noprompt
