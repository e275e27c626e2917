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

proc rounded {value} { return [expr {round($value * 200.0) / 200.0}] }

# Wiring record
#
# Every via array and strap of a high-current terminal or a tap ring is written to
# build/layout/np_core.wiring, one line each, for measure.wiring. Lines of one terminal with the
# same stage are in parallel, and its stages are in series.

set record {}

proc remark {args} {
    global record
    lappend record [join $args " "]
}

# Magic's cut rules (border, size, space), as its GDS output draws them
set cutrule {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}}

proc cuts {layer x1 y1 x2 y2} {
    global cutrule
    lassign [dict get $cutrule $layer] border size space
    set count 1
    foreach span [list [expr {[rounded $x2] - [rounded $x1]}] [expr {[rounded $y2] - [rounded $y1]}]] {
        set count [expr {$count * int(floor((abs($span) - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    }
    return $count
}

# A via array, painted and recorded as one stage of a terminal
proc viaarray {device net stage layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set found [cuts $layer $x1 $y1 $x2 $y2]
    if {$found < 1} { error "$device $net: no $layer cut fits in $x1 $y1 $x2 $y2" }
    remark cut $device $net $stage $layer $found [rounded [expr {min($x1, $x2)}]] [rounded [expr {min($y1, $y2)}]] \
        [rounded [expr {max($x1, $x2)}]] [rounded [expr {max($y1, $y2)}]]
}

# A strap or riser carrying the current over length along its width
proc conductor {device net stage layer width length} {
    remark metal $device $net $stage $layer [rounded $width] [rounded $length]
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
# Every terminal ends on a pin. Pins below the channel rise to it on metal3, pins of the MIMs
# above it drop to it on metal4, and each net has one metal2 track there. xr has a metal4 plate
# over the devices instead, and VGND a second track at the top for the MIMs.

set pins [dict create]

# side A rises on metal3 to the net's track, B drops on metal4 from a MIM, P rises on metal3 and
# Q on metal4 into the xr plate; width 0 is a single stack
proc pin {net x y side {width 0} {device ""}} {
    global pins
    dict lappend pins $net [list $x $y $side $width $device]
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
# Each device gets li straps along its gate contacts, joined on its left. Its drain strips
# (odd) reach up and its source strips (even) down. A plain device joins them on metal1 straps
# with one stack each. A switch (wide) gets a via1 column on every strip, metal2 strips onto a
# metal2 strap above and below, via2 over each strap and a metal3 plate: the drain rises from its
# plate over the device, the source from a riser of width `side` right of the device.
# Returns the footprint {x1 y1 x2 y2}.

set strap 2.4

proc mos {name generator w l nf x y gate drain source {wide 0} {side 2.0}} {
    global strap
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
    set below [expr {$wide ? 0.45 + $strap : 1.5}]

    # origin placed so that the footprint starts at x, y
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set xn [expr {$nf / 2.0 * $pitch}]
    set ox [expr {$x - ($x0 - 0.95)}]
    set bottom [expr {-$finger / 2.0 + $offset}]
    set oy [expr {$y - ($bottom - $below)}]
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
    stack [expr {$x0 - 0.75}] $yg m1 m3
    pin $gate [expr {$x0 - 0.75}] $yg A

    if {!$wide} {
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

    # strips: the generator's mcon column, a via1 column and metal2 on to the strap, where each
    # lead widens as far as the neighbouring strips of the other net allow
    set lead [expr {min(1.0, 2.0 * ($pitch - 0.27))}]
    set upper [expr {$ydt + 0.45}]
    set lower [expr {$ydb - 0.45}]
    set contacts [expr {int(floor(($finger + 0.02) / 0.36 + 1e-6))}]
    for {set index 0} {$index <= $nf} {incr index} {
        set xs [expr {$x0 + $index * $pitch}]
        set net [expr {$index % 2 ? $drain : $source}]
        remark cut $name $net contact mcon $contacts [rounded [expr {$xs - 0.115}]] [rounded $ydb] [rounded [expr {$xs + 0.115}]] [rounded $ydt]
        rect m1 [expr {$xs - 0.13}] $ydb [expr {$xs + 0.13}] $ydt
        rect m2 [expr {$xs - 0.13}] $ydb [expr {$xs + 0.13}] $ydt
        viaarray $name $net strip via1 [expr {$xs - 0.13}] [expr {$ydb + 0.1}] [expr {$xs + 0.13}] [expr {$ydt - 0.1}]
        # Current enters evenly along the strip and leaves at one end, which dissipates as a third
        # of the strip's resistance, on metal1 and metal2 together.
        conductor $name $net finger m1 0.26 [expr {$finger / 3.0}]
        conductor $name $net finger m2 0.26 [expr {$finger / 3.0}]
        if {$index % 2} {
            rect m2 [expr {$xs - $lead / 2.0}] [expr {$ydt - 0.05}] [expr {$xs + $lead / 2.0}] $upper
            conductor $name $net lead m2 $lead [expr {$upper - $ydt}]
        } else {
            rect m2 [expr {$xs - $lead / 2.0}] $lower [expr {$xs + $lead / 2.0}] [expr {$ydb + 0.05}]
            conductor $name $net lead m2 $lead [expr {$ydb - $lower}]
        }
    }

    # drain strap and plate above, rising over the device
    set left [expr {$x0 - 0.13}]
    set right [expr {$xn + 0.13}]
    rect m2 $left $upper $right [expr {$upper + $strap}]
    rect m3 [expr {$x0 - 0.05}] $upper $right [expr {$upper + $strap}]
    viaarray $name $drain rise via2 $x0 [expr {$upper + 0.1}] [expr {$right - 0.05}] [expr {$upper + $strap - 0.1}]
    conductor $name $drain strap m2 [expr {$right - $left}] [expr {$strap / 2.0}]
    set width [expr {$right - $x0 + 0.05}]
    set kind [expr {$drain eq "xr" ? "P" : "A"}]
    pin $drain [expr {($x0 - 0.05 + $right) / 2.0}] [expr {$upper + $strap / 2.0}] $kind $width $name

    # source strap and plate below, to a riser on the right
    set base [expr {$lower - $strap}]
    rect m2 $left $base $right $lower
    rect m3 [expr {$x0 - 0.05}] $base $right $lower
    viaarray $name $source rise via2 $x0 [expr {$base + 0.1}] [expr {$right - 0.05}] [expr {$lower - 0.1}]
    conductor $name $source strap m2 [expr {$right - $left}] [expr {$strap / 2.0}]

    # xr below (the shunt): via3 onto a metal4 plate that rises over the device into the xr plate
    if {$source eq "xr"} {
        rect m4 [expr {$x0 - 0.05}] $base $right $lower
        viaarray $name $source lift via3 $x0 [expr {$base + 0.1}] [expr {$right - 0.05}] [expr {$lower - 0.1}]
        pin $source [expr {($x0 - 0.05 + $right) / 2.0}] [expr {$base + $strap / 2.0}] Q $width $name
        return [list $x $y [expr {$right + 1.0}] [expr {$upper + $strap + 0.4}]]
    }

    set xr1 [expr {$right + 0.5}]
    set xr2 [expr {$xr1 + $side}]
    rect m3 $right $base $xr2 $lower
    conductor $name $source plate m3 $strap [expr {($right - $x0) / 2.0 + 0.5 + $side / 2.0}]
    pin $source [expr {($xr1 + $xr2) / 2.0}] [expr {$base + $strap / 2.0}] A $side $name

    return [list $x $y [expr {$xr2 + 0.6}] [expr {$upper + $strap + 0.4}]]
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
# A ring of tap diffusion 1 um wide: licon along its outer part, mcon along its inner part under
# a metal1 strap, both at minimum pitch. A stack of 2 by 2 cuts at each top corner carries the pin.
# The record holds the strap from a top corner to the middle of the bottom side, the farthest point,
# on both sides of the ring in parallel.

set tapwidth 1.0

proc tapring {kind net x1 y1 x2 y2 name} {
    global tapwidth
    switch $kind {
        mvp { set diff mvpsd; set contact mvpsc }
        mvn { set diff mvnsd; set contact mvnsc }
        p { set diff psd; set contact psc }
        n { set diff nsd; set contact nsc }
    }
    set device ring_$name
    ring $diff $x1 $y1 $x2 $y2 $tapwidth
    ring li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}] 0.9
    ring $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.36
    ring m1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] 0.45

    # mcon in four bands that do not overlap, so that each is one tile
    set a 0.55; set b 0.9
    viaarray $device $net contact mcon [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    viaarray $device $net contact mcon [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
    viaarray $device $net contact mcon [expr {$x1 + $a}] [expr {$y1 + $b}] [expr {$x1 + $b}] [expr {$y2 - $b}]
    viaarray $device $net contact mcon [expr {$x2 - $b}] [expr {$y1 + $b}] [expr {$x2 - $a}] [expr {$y2 - $b}]
    set far [expr {($y2 - $y1) + ($x2 - $x1) / 2.0}]
    conductor $device $net strap m1 0.9 $far

    set yt [expr {$y2 - 0.725}]
    foreach xt [list [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]] {
        rect m1 [expr {$xt - 0.45}] [expr {$yt - 0.45}] [expr {$xt + 0.45}] [expr {$yt + 0.45}]
        viaarray $device $net stack via1 [expr {$xt - 0.4}] [expr {$yt - 0.4}] [expr {$xt + 0.4}] [expr {$yt + 0.4}]
        viaarray $device $net lift via2 [expr {$xt - 0.4}] [expr {$yt - 0.4}] [expr {$xt + 0.4}] [expr {$yt + 0.4}]
        rect m3 [expr {$xt - 0.45}] [expr {$yt - 0.45}] [expr {$xt + 0.45}] [expr {$yt + 0.45}]
        pin $net $xt $yt A 0.8 $device
    }
    remark ring $device $net $kind [rounded $x1] [rounded $y1] [rounded $x2] [rounded $y2]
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
# A device given wide and side is a switch, wired for its current. Switches side by side with the
# same source join their source plates (the pairs' common node).
proc row {x y devices} {
    global strap
    set boxes {}
    set previous {}
    foreach device $devices {
        lassign $device name generator w l nf gate drain source wide side
        if {$wide eq ""} { set wide 0; set side 2.0 }
        set found [mos $name $generator $w $l $nf $x $y $gate $drain $source $wide $side]
        if {$wide && [llength $previous]} {
            lassign $previous last net right
            if {$net eq $source && $source ne "xr"} {
                rect m3 [expr {$right - 0.7}] $y [expr {$x + 1.2}] [expr {$y + $strap}]
                conductor $name $source bridge m3 $strap [expr {$x + 1.2 - $right + 0.7}]
            }
        }
        set previous [expr {$wide ? [list $name $source [lindex $found 2]] : {}}]
        lappend boxes $found
        set x [expr {[lindex $found 2] + 1.2}]
    }
    return $boxes
}

# A device group in its own tap ring, drawn once the wells are painted, because painting a
# well over tap diffusion turns it into the other type; margin is the space between ring and devices
proc ringed {kind net x y margin devices name} {
    global tapwidth
    set inner [expr {$margin + $tapwidth}]
    set boxes [row [expr {$x + $inner}] [expr {$y + $inner}] $devices]
    lassign [bounds $boxes] x1 y1 x2 y2
    set x2 [expr {$x2 + $inner}]
    set y2 [expr {$y2 + $inner}]
    global rings
    lappend rings [list $kind $net $x $y $x2 $y2 $name]
    return [list $x $y $x2 $y2]
}

set rings {}
cellname rename (UNNAMED) np_core
load np_core
box values 0 0 0 0

# Output stage and RZP's driver
#
# MP's n-well at HVDD and RZP's driver's n-well at DP each get a substrate ring at HVSS outside
# their own tap ring, and MN sits in its own substrate ring at HVSS.

set base 0.0
set x 0.0
set gap 8.0
set outer 2.5

# wells in the record, for the tub junctions of the parasitic bench
proc well {name x1 y1 x2 y2} {
    remark well $name [rounded $x1] [rounded $y1] [rounded $x2] [rounded $y2]
}

proc nwell_group {kind net x margin devices name} {
    global base outer tapwidth
    set group [ringed $kind $net [expr {$x + $outer + $tapwidth}] $base $margin $devices $name]
    lassign $group x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    well $name [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    set sx1 [expr {$x1 - $outer - $tapwidth}]
    set sy1 [expr {$y1 - $outer - $tapwidth}]
    set sx2 [expr {$x2 + $outer + $tapwidth}]
    set sy2 [expr {$y2 + $outer + $tapwidth}]
    global rings
    lappend rings [list mvp HVSS $sx1 $sy1 $sx2 $sy2 ${name}_sub]
    return [list $sx1 $sy1 $sx2 $sy2]
}

set group [nwell_group mvn HVDD $x 1.5 {{xmp pfet_g5v0d10v5 50 0.5 10 PG OUT HVDD 1 6.0}} mp]
set x [expr {[lindex $group 2] + $gap}]

set group [ringed mvp HVSS $x $base 1.5 {{xmn nfet_g5v0d10v5 24 0.5 8 NG OUT HVSS 1 8.0}} mn]
set x [expr {[lindex $group 2] + $gap}]

set group [nwell_group mvn DP $x 1.5 {{xrzp_driver pfet_g5v0d10v5 24 0.5 4 VGND gp DP 1 3.0}} dp]
set x [expr {[lindex $group 2] + $gap}]

# Pairs, RZN's driver and the shunt: four p-wells in one deep n-well at GND, inside a substrate
# ring. The shunt's p-well at GND sits between the pairs' wells, beside both xr devices, so that
# the return current crosses little of the xr plate.

set band 3.0
set dnwell_x1 [expr {$x + $outer + $tapwidth}]
set x [expr {$dnwell_x1 + $band + 1.2}]
set wells {}
foreach {net devices} {
    XN {{xrzn_driver nfet_g5v0d10v5 40 0.5 16 VGND gn XN 1 6.0}}
    sp {{xrzp_clamp nfet_g5v0d10v5 8 0.5 2 VGND gp sp 1 2.5}
        {xrzp_out nfet_g5v0d10v5 32 0.5 8 gp OUT sp 1 2.0}
        {xrzp_xr nfet_g5v0d10v5 80 0.5 8 gp xr sp 1 2.0}}
    VGND {{xshunt nfet_01v8 240 0.15 48 shunt_gate VGND xr 1 0}
          {xseries nfet_01v8 50 0.15 20 series_gate RXN xr 1 0}}
    sn {{xrzn_xr nfet_g5v0d10v5 44 0.5 8 gn xr sn 1 2.0}
        {xrzn_out nfet_g5v0d10v5 72 0.5 8 gn OUT sn 1 2.0}}
} {
    if {$net eq "VGND"} {
        set group [ringed p $net $x [expr {$base + $band + 1.2 + $outer + $tapwidth}] 1.0 $devices shunt]
    } else {
        set group [ringed mvp $net $x [expr {$base + $band + 1.2 + $outer + $tapwidth}] 1.5 $devices [string tolower $net]]
    }
    lappend wells $group
    set x [expr {[lindex $group 2] + 1.2 + 2.5 + 1.2}]
}
lassign [bounds $wells] x1 y1 x2 y2
set dnwell [list $dnwell_x1 [expr {$base + $outer + $tapwidth}] [expr {$x2 + 1.2 + $band}] [expr {$y2 + 1.2 + $band}]]
lassign $dnwell dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
well hv_dnw [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
foreach group $wells name {xn sp shunt sn} {
    lassign $group x1 y1 x2 y2
    well $name [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.2}]
    box values [u [expr {$x1 - 1.2}]] [u [expr {$y1 - 1.2}]] [u [expr {$x2 + 1.2}]] [u [expr {$y2 + 1.2}]]
    erase nwell
}
lappend rings [list mvn VGND [expr {$dx1 + 0.8}] [expr {$dy1 + 0.8}] [expr {$dx2 - 0.8}] [expr {$dy2 - 0.8}] hv_dnw]
lappend rings [list mvp HVSS [expr {$dx1 - $outer - $tapwidth}] [expr {$dy1 - $outer - $tapwidth}] \
    [expr {$dx2 + $outer + $tapwidth}] [expr {$dy2 + $outer + $tapwidth}] hv_sub]
set x [expr {$dx2 + $outer + $tapwidth + $gap}]

# Switch control and the VDD gate capacitors: p-well at GND in a deep n-well at VDD, inside a
# substrate ring

set lv_x1 [expr {$x + $outer + $tapwidth}]
set x [expr {$lv_x1 + $band + 1.2}]
set lv_y [expr {$base + $band + 1.2 + $outer + $tapwidth}]
set pwell [ringed p VGND $x $lv_y 1.0 {
    {xnor_n1 nfet_01v8 1 0.15 1 TX receive VGND}
    {xnor_n2 nfet_01v8 1 0.15 1 SLEEP receive VGND}
    {xinv1_n nfet_01v8 1 0.15 1 receive transmit VGND}
    {xinv2_n nfet_01v8 3 0.15 1 transmit series_gate VGND}
    {xinv3_n nfet_01v8 8 0.15 2 series_gate shunt_gate VGND}
    {xmoscap_vdd1 nfet_01v8 150 8 15 VDD VGND VGND}
    {xmoscap_vdd2 nfet_01v8 150 8 15 VDD VGND VGND}
} lv_pw]
lassign $pwell px1 py1 px2 py2
set x [expr {$px2 + 3.0}]
set boxes [row $x $lv_y {
    {xnor_p1 pfet_01v8 2 0.15 1 TX nor_mid VDD}
    {xnor_p2 pfet_01v8 2 0.15 1 SLEEP receive nor_mid}
    {xinv1_p pfet_01v8 2 0.15 1 receive transmit VDD}
    {xinv2_p pfet_01v8 6 0.15 2 transmit series_gate VDD}
    {xinv3_p pfet_01v8 16 0.15 4 series_gate shunt_gate VDD}
}]
lassign [bounds [concat $boxes [list $pwell]]] bx1 by1 bx2 by2
set lv [list $lv_x1 [expr {$base + $outer + $tapwidth}] [expr {$bx2 + 1.2 + $band}] [expr {$by2 + 1.2 + $band}]]
lassign $lv dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
well lv_dnw [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]
well lv_pw [expr {$px1 - 1.2}] [expr {$py1 - 1.2}] [expr {$px2 + 1.2}] [expr {$py2 + 1.2}]
box values [u [expr {$px1 - 1.2}]] [u [expr {$py1 - 1.2}]] [u [expr {$px2 + 1.2}]] [u [expr {$py2 + 1.2}]]
erase nwell
lappend rings [list n VDD [expr {$dx1 + 0.8}] [expr {$dy1 + 0.8}] [expr {$dx2 - 0.8}] [expr {$dy2 - 0.8}] lv_dnw]
lappend rings [list mvp HVSS [expr {$dx1 - $outer - $tapwidth}] [expr {$dy1 - $outer - $tapwidth}] \
    [expr {$dx2 + $outer + $tapwidth}] [expr {$dy2 + $outer + $tapwidth}] lv_sub]
set x [expr {$dx2 + $outer + $tapwidth + $gap}]

# Rail damping resistors on the field
foreach {name top bottom} {xdamp_vdd VDD damp_vdd xdamp_hvdd HVDD damp_hvdd xdamp_hvss damp_hvss HVSS} {
    set found [resistor $name 8.25 1.65 $x $base $top $bottom]
    set x [expr {[lindex $found 2] + 3.0}]
}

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
    pin [track_of $top] $lane_top $oy B
    pin [track_of $bottom] $lane_bottom $oy B
}

# The MIMs reach VGND on a track of their own at the top of the channel, joined to the device
# track at the bottom beyond the columns, so that no MIM drop lands under a riser.
proc track_of {net} {
    return [expr {$net eq "VGND" ? "VGND_top" : $net}]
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
foreach item $rings {
    set row_top [expr {max($row_top, [lindex $item 5])}]
}
set plate_top [expr {$row_top + 1.0}]
set channel [expr {$plate_top + 2.0}]

# Track order, from the devices up. VGND carries the shunt's current and sits nearest the
# devices. The gate drivers' rails, the floating gates and their common nodes come next, so that
# the drivers' risers stay short. Each floating gate runs between its own common node and the
# other gate, under OUT, whose risers cross them on metal3 for a few femtofarads.
set tracks {
    RXN 2.0 VGND 6.0 DP 2.0 XN 3.0 sp 1.0 gp 1.0 gn 1.0 sn 1.0 OUT 12.0 HVDD 4.0 HVSS 4.0 PG 0.5 NG 0.5 TX 0.5 SLEEP 0.5
    series_gate 0.5 shunt_gate 0.5 receive 0.5 transmit 0.5 nor_mid 0.5
    VDD 2.0 damp_vdd 1.0 damp_hvdd 1.0 damp_hvss 1.0 VGND_top 4.0
}
set level $channel
set track [dict create]
foreach {net width} $tracks {
    dict set track $net [list [expr {$level + $width / 2.0}] $width]
    set level [expr {$level + $width + 0.8}]
}
set mim_base [expr {$level + 2.0}]

# MIMs, easy to edit: {name side top bottom}, two to a column, each pair lower then upper
set columns {
    {xdecap_hvdd 30 HVDD VGND} {xdecap_hvss 30 VGND HVSS}
    {xcap_rzp1 15 gp sp} {xdecap_vdd 30 VDD VGND}
    {xsnub_vdd1 30 damp_vdd VGND} {xsnub_vdd2 30 damp_vdd VGND}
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
        if {![dict exists $track $net]} continue
        set yt [lindex [dict get $track $net] 0]
        foreach item $items {
            lassign $item xp yp side width
            if {$side eq "A"} { lappend found [list $xp $yt [expr {max($width, 0.4)}]] }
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
    set found [risers]
    foreach {xs net} $lanes {
        set ys [lindex [dict get $track [track_of $net]] 0]
        foreach riser $found {
            lassign $riser xp yt width
            if {$ys <= $yt && abs($xs - $xp) < $width / 2.0 + 0.7} { return 0 }
        }
    }
    return 1
}

set dry 0
set start -1.0
while {![clear $start]} {
    set start [expr {$start + 0.25}]
    if {$start > 150.0} { error "no column offset clears the risers" }
}
set x $start
foreach {lower upper} $columns {
    set x [column $x $mim_base $lower $upper]
}

# The two VGND tracks joined beyond every pin
set far -1e9
dict for {net found} $pins {
    foreach item $found { set far [expr {max($far, [lindex $item 0])}] }
}
pin VGND [expr {$far + 4.0}] [lindex [dict get $track VGND_top] 0] A 4.0
pin VGND_top [expr {$far + 4.0}] [lindex [dict get $track VGND_top] 0] A 4.0

# xr plate on metal4 over the pairs and the switches: the shunt's xr lands on it from below
# through via3, the other xr drains rise into it on metal3 and land through via3.
set plate_x1 1e9; set plate_x2 -1e9; set plate_y1 1e9
foreach item $rings { set plate_y1 [expr {min($plate_y1, [lindex $item 3])}] }
foreach item [dict get $pins xr] {
    lassign $item xp yp side width device
    set plate_x1 [expr {min($plate_x1, $xp - $width / 2.0)}]
    set plate_x2 [expr {max($plate_x2, $xp + $width / 2.0)}]
    set plate_y1 [expr {min($plate_y1, $yp - $strap / 2.0)}]
}
rect m4 $plate_x1 $plate_y1 $plate_x2 $plate_top
set height [expr {$plate_top - $plate_y1}]
set pairs {}
foreach item [dict get $pins xr] {
    lassign $item xp yp side width device
    if {$side eq "P"} {
        set y1 [expr {$yp + $strap / 2.0}]
        rect m3 [expr {$xp - $width / 2.0}] [expr {$y1 - 0.1}] [expr {$xp + $width / 2.0}] [expr {$y1 + 1.6}]
        viaarray $device xr lift via3 [expr {$xp - $width / 2.0 + 0.05}] [expr {$y1 + 0.1}] [expr {$xp + $width / 2.0 - 0.05}] [expr {$y1 + 1.5}]
        conductor $device xr riser m3 $width 1.6
        if {[string match xrz* $device]} { lappend pairs $xp }
    }
}
# the shunt and the series switch reach the farther pair along the plate
foreach item [dict get $pins xr] {
    lassign $item xp yp side width device
    if {![string match xrz* $device]} {
        set reach 0.0
        foreach xq $pairs { set reach [expr {max($reach, abs($xp - $xq))}] }
        conductor $device xr plate m4 $height $reach
    }
}
box values [u [expr {$plate_x1 + 1.0}]] [u [expr {$plate_top - 1.0}]] [u [expr {$plate_x1 + 1.2}]] [u [expr {$plate_top - 0.8}]]
label xr c metal4

# Channel: one metal2 track a net, metal3 risers from the devices, metal4 drops from the MIMs.
# A wide riser lands on its track through a via2 array across the track.

dict for {net found} $pins {
    if {$net eq "xr"} continue
    if {![dict exists $track $net]} { error "net $net has no track" }
    lassign [dict get $track $net] yt width
    set xs {}
    foreach item $found {
        lassign $item xp yp side size device
        lappend xs [expr {$xp - $size / 2.0}] [expr {$xp + $size / 2.0}]
        if {$side eq "A" && $size > 0} {
            set half [expr {$size / 2.0}]
            rect m3 [expr {$xp - $half}] [expr {min($yp, $yt - $width / 2.0)}] [expr {$xp + $half}] [expr {max($yp, $yt + $width / 2.0)}]
            set device [expr {$device eq "" ? "link" : $device}]
            viaarray $device $net landing via2 [expr {$xp - $half + 0.05}] [expr {$yt - $width / 2.0 + 0.1}] \
                [expr {$xp + $half - 0.05}] [expr {$yt + $width / 2.0 - 0.1}]
            conductor $device $net riser m3 $size [expr {abs($yt - $yp)}]
        } elseif {$side eq "A"} {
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
    if {[lsearch {OUT RXN PG NG DP XN TX SLEEP HVDD HVSS VDD VGND VGND_top xr} $net] >= 0} continue
    lassign [dict get $track $net] yt width
    set xp [lindex $found 0 0]
    box values [u [expr {$xp - 0.1}]] [u [expr {$yt - 0.1}]] [u [expr {$xp + 0.1}]] [u [expr {$yt + 0.1}]]
    label $net c metal2
}

select top cell
file mkdir build/layout
set stream [open build/layout/np_core.wiring w]
puts $stream "# wiring record of np_core, written by layout/np_core.tcl"
puts $stream "# cut DEVICE NET STAGE LAYER CUTS X1 Y1 X2 Y2 | metal DEVICE NET STAGE LAYER WIDTH LENGTH | ring DEVICE NET KIND X1 Y1 X2 Y2 | well NAME X1 Y1 X2 Y2"
foreach line $record { puts $stream $line }
close $stream
gds write build/layout/np_core.gds
quit -noprompt
