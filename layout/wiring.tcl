# placement and wiring procedures shared by the cells of lift_biquad
# Terminals never meet on metal2: each one runs to the metal3 track of its net in the channel
# next to its row, and the tracks of a net meet only on its metal4 trunk.

set pitch 0.7
set stub 0.2

# Trunks of the averager outputs and the state nets are drawn at the minimum width. The others stay
# 0.3 um wide, because less capacitance on the averager sources takes away a lead that the pairs need.
set narrow {xyp yp xyn yn vp vn iout u v1 v2 vout}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc via {type x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# start a cell with empty net tables
proc begin_cell {name} {
    global terms trackpoints trunkx straps channel_order diode_nets
    load $name
    box 0 0 0 0
    select top cell
    array unset terms
    array unset trackpoints
    array unset trunkx
    array unset straps
    set channel_order {}
    set diode_nets {}
}

# kit device cells are generated once for each size and then placed by their origin
proc device_cell {type args} {
    global devcache
    set key "$type $args"
    if {![info exists devcache($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type scratch_instance {*}$args
        select cell scratch_instance
        set devcache($key) [lindex [cellname list self] 0]
        delete
    }
    return $devcache($key)
}

proc place {name cellname x y} {
    getcell $cellname child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

proc terminal {net x y tag} {
    global terms
    lappend terms($net) [list [snap $x] [snap $y] $tag]
}

# a transistor centred at x y; nets are drain gate source
# A diode on one of the diode_nets joins its drain to its own gate on metal3 just below the device,
# so that net needs no track above the row.
proc mos {name type w l x y drain gate source} {
    set cellname [device_cell $type w $w l $l nf 1 topc 0 botc 1]
    place $name $cellname $x $y
    set offset [expr {$l / 2.0 + 0.19}]
    set xdrain [expr {$x - $offset}]
    if {[is_diode $drain $gate]} {
        set yjoin [expr {$y - $w / 2.0 - 0.3}]
        via via2 $xdrain $y
        vwire metal3 $xdrain $y $yjoin 0.2
        hwire metal3 $yjoin $xdrain $x 0.2
        via via2 $x $yjoin
    } else {
        terminal $drain $xdrain $y up
    }
    terminal $source [expr {$x + $offset}] $y up
    terminal $gate $x [expr {$y - $w / 2.0 - 0.125}] down
}

proc is_diode {drain gate} {
    global diode_nets
    return [expr {$drain eq $gate && [lsearch $diode_nets $drain] >= 0}]
}

# a poly resistor centred at x y; first end on top
proc res {name type w l x y top bottom} {
    set cellname [device_cell $type w $w l $l bar 0 guard 0]
    place $name $cellname $x $y
    terminal $top $x [expr {$y + $l / 2.0 + 0.28}] up
    terminal $bottom $x [expr {$y - $l / 2.0 - 0.28}] down
}

# a substrate tap column w wide and l tall centred at x y, tied to net through a metal2 stub at its head
proc tap_column {x y w l net} {
    set half [expr {$w / 2.0}]
    set ytop [expr {$y + $l / 2.0}]
    tap psc [expr {$x - $half}] [expr {$y - $l / 2.0}] [expr {$x + $half}] $ytop
    rect metal1 [expr {$x - $half}] [expr {$ytop - 0.5}] [expr {$x + $half}] [expr {$ytop + 0.65}]
    via via1 $x [expr {$ytop + 0.35}]
    terminal $net $x [expr {$ytop + 0.35}] up
}

proc half_width {type l} {
    switch -glob $type {
        *pmos { return [expr {$l / 2.0 + 0.65}] }
        *nmos { return [expr {$l / 2.0 + 0.34}] }
        default { return 0.25 }
    }
}

# a row of devices from x0, centred on y; returns the x after the row
# each entry is: name type w l net net net (mos: drain gate source, resistor: top bottom, ptap: its tie)
proc row {x0 y gap entries} {
    set x $x0
    foreach entry $entries {
        lassign $entry name type w l
        set nets [lrange $entry 4 end]
        set half [half_width $type $l]
        set x [expr {$x + $half}]
        if {[string match *mos $type]} {
            mos $name $type $w $l $x $y {*}$nets
        } elseif {$type eq "ptap"} {
            tap_column $x $y $w $l {*}$nets
        } else {
            res $name $type $w $l $x $y {*}$nets
        }
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# a channel of tracks stepping away from y0 (direction 1 up, -1 down): every pending terminal
# with the given tag is wired to the track of its net (on metal2 and via2 unless told) and consumed
# nets listed in order come first, and each "-" after one that is present leaves a track empty
proc channel {y0 direction tag {layer metal2} {cut via2} {order {}}} {
    global terms trackpoints pitch stub
    set nets $order
    foreach net [lsort [array names terms]] {
        if {[lsearch $order $net] < 0} { lappend nets $net }
    }
    set index 0
    set top $y0
    set drawn 0
    foreach net $nets {
        if {$net eq "-"} {
            if {$drawn} { incr index }
            continue
        }
        set drawn 0
        if {![info exists terms($net)]} continue
        set keep {}
        set used {}
        foreach point $terms($net) {
            if {[lindex $point 2] eq $tag} { lappend used $point } else { lappend keep $point }
        }
        if {[llength $used] == 0} continue
        set ytrack [snap [expr {$y0 + $direction * (0.5 + $index * $pitch)}]]
        set xmax -1e9
        set xmin 1e9
        foreach point $used {
            lassign $point x y
            vwire $layer $x $y $ytrack $stub
            via $cut $x $ytrack
            set xmax [expr {max($xmax, $x)}]
            set xmin [expr {min($xmin, $x)}]
        }
        lappend trackpoints($net) [list $ytrack $xmax $xmin]
        set drawn 1
        if {[llength $keep]} { set terms($net) $keep } else { unset terms($net) }
        incr index
        set top $ytrack
    }
    return [snap [expr {$top + $direction * 0.5}]]
}

# one metal4 trunk for each net, left to right in the given order ("-" leaves a gap), each track
# drawn from the trunk to its farthest terminal
# straps on metal5 (a capacitor plate) join a trunk at their own y through via4
proc trunks {x0 order {ports {}} {top 0}} {
    global trackpoints pitch trunkx straps narrow
    set x $x0
    foreach net $order {
        if {$net eq "-"} {
            set x [expr {$x + $pitch}]
            continue
        }
        set trunkx($net) [snap $x]
        set ys {}
        if {[info exists trackpoints($net)]} {
            foreach point $trackpoints($net) {
                lassign $point ytrack xmax xmin
                hwire metal3 $ytrack [expr {min($x, $xmin)}] [expr {max($x, $xmax)}] 0.2
                via via3 $x $ytrack
                lappend ys $ytrack
            }
        }
        if {[info exists straps($net)]} {
            foreach point $straps($net) {
                lassign $point ystrap xfrom
                hwire metal5 $ystrap $xfrom $x
                via via4 $x $ystrap
                lappend ys $ystrap
            }
        }
        if {[lsearch $ports $net] >= 0} { lappend ys $top }
        set ys [lsort -real $ys]
        if {[llength $ys]} {
            set low [lindex $ys 0]
            set high [expr {max([lindex $ys end], $low + 0.5)}]
            if {[lsearch $narrow $net] >= 0} { set width 0.2 } else { set width 0.3 }
            vwire metal4 $x $low $high $width
        }
        if {[lsearch $ports $net] >= 0} {
            box [snap [expr {$x - 0.15}]]um [snap [expr {$top - 0.3}]]um [snap [expr {$x + 0.15}]]um [snap $top]um
            label $net FreeSans 0.2 0 0 0 c metal4
            port make
        }
        set x [expr {$x + $pitch}]
    }
    return [snap [expr {$x - $pitch}]]
}

# tap diffusion with its contacts 0.1 inside
proc tap {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $type [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# substrate tap strip along y from x1 to x2, tied to net at its left end through a metal2 stub
proc tap_strip {type x1 x2 y net} {
    tap $type $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect metal1 $x1 $y [expr {$x1 + 0.5}] [expr {$y + 0.9}]
    via via1 [expr {$x1 + 0.25}] [expr {$y + 0.6}]
    terminal $net [expr {$x1 + 0.25}] [expr {$y + 0.6}] down
}

# a cap_cmim unit centred at x y with side s; its top plate is joined later by the caller
proc mim {name side x y} {
    set cellname [device_cell cap_cmim w $side l $side]
    place $name $cellname $x $y
}

# a square cap_cmim with its lower left corner at x y: the bottom plate joins its trunk through a metal5
# strap at the foot, the top plate through the top metal and a metal5 strap near the head
proc decap {name side x y top bottom} {
    mim $name $side [expr {$x + $side / 2.0 + 0.6}] [expr {$y + $side / 2.0 + 0.6}]
    set xplate [expr {$x + $side + 1.2}]
    rect metal5 [expr {$xplate - 0.5}] [expr {$y + 1.0}] [expr {$xplate + 0.5}] [expr {$y + 2.0}]
    strap $bottom [expr {$y + 1.5}] $xplate
    top_plate_strap [expr {$x + $side / 2.0}] [expr {$xplate + 3.0}] [expr {$y + $side - 2.0}]
    strap $top [expr {$y + $side - 2.0}] [expr {$xplate + 1.5}]
    return $xplate
}

# top plate out through the top metal from x1 to x2, and down to metal5 1.5 um short of x2
proc top_plate_strap {x1 x2 y} {
    set xvia [expr {$x2 > $x1 ? $x2 - 1.5 : $x2 + 1.5}]
    rect metal6 $x1 [expr {$y - 1.5}] $x2 [expr {$y + 1.5}]
    rect metal5 [expr {$xvia - 0.8}] [expr {$y - 0.8}] [expr {$xvia + 0.8}] [expr {$y + 0.8}]
    rect via5 [expr {$xvia - 0.6}] [expr {$y - 0.6}] [expr {$xvia + 0.6}] [expr {$y + 0.6}]
}

proc strap {net y xfrom} {
    global straps
    lappend straps($net) [list [snap $y] [snap $xfrom]]
}

proc row_width {gap entries} {
    set width 0
    foreach entry $entries {
        lassign $entry name type w l
        set width [expr {$width + 2 * [half_width $type $l] + $gap}]
    }
    return [expr {$width - $gap}]
}

# how far devices reach above and below their centre line
proc reach {entries} {
    set up 0
    set down 0
    foreach entry $entries {
        lassign $entry name type w l
        if {[string match *mos $type]} {
            set up [expr {max($up, $w / 2.0 + 0.45)}]
            set down [expr {max($down, $w / 2.0 + 0.45)}]
        } else {
            set up [expr {max($up, $l / 2.0 + 0.5)}]
            set down [expr {max($down, $l / 2.0 + 0.5)}]
        }
    }
    return [list $up $down]
}

proc band_nets {entries side} {
    set nets {}
    foreach entry $entries {
        lassign $entry name type
        set pins [lrange $entry 4 end]
        if {[string match *mos $type]} {
            lassign $pins drain gate source
            if {$side eq "down"} {
                lappend nets $gate
            } else {
                if {![is_diode $drain $gate]} { lappend nets $drain }
                lappend nets $source
            }
        } elseif {$type eq "ptap"} {
            if {$side eq "up"} { lappend nets [lindex $pins 0] }
        } else {
            if {$side eq "up"} { lappend nets [lindex $pins 0] } else { lappend nets [lindex $pins 1] }
        }
    }
    return [lsort -unique $nets]
}

# tracks a channel needs: one for each net, and one for each gap after a listed net that is present
proc net_count {entries side} {
    global channel_order
    set nets [band_nets $entries $side]
    set count [llength $nets]
    set previous ""
    foreach net $channel_order {
        if {$net ne "-"} {
            set previous $net
        } elseif {[lsearch $nets $previous] >= 0} {
            incr count
        }
    }
    return $count
}

# height of a band's row centre above its base
proc band_offset {entries} {
    global pitch
    lassign [reach $entries] up down
    set below [expr {[net_count $entries down] + 1}]
    return [expr {0.25 + 1.4 + $below * $pitch + 0.6 + $down}]
}

# one band from y upwards: a tap ring around a row with its gate channel below and its
# drain channel above; an n-type band sits in its own nwell with an ntap ring tied to vdd
proc band {well y entries {gap 0.6}} {
    global xring xright pitch xrow row_y channel_order
    if {$well eq "p"} {
        set tap psc
        set tapnet vss
    } else {
        set tap nsc
        set tapnet vdd
    }
    lassign [reach $entries] up down
    set ybottom [expr {$y + 0.25}]
    tap_strip $tap $xring $xright $ybottom $tapnet

    set below [expr {[net_count $entries down] + 1}]
    set ygates [expr {$ybottom + 1.4 + $below * $pitch}]
    set yrow [expr {$ygates + 0.6 + $down}]
    row $xrow $yrow $gap $entries
    set row_y $yrow
    channel $ygates -1 down metal2 via2 $channel_order

    set ydrains [expr {$yrow + $up + 0.3}]
    set ytop [channel $ydrains 1 up metal2 via2 $channel_order]
    set ytopstrip [expr {$ytop + 0.6}]
    tap $tap $xring [expr {$ytopstrip - 0.25}] $xright [expr {$ytopstrip + 0.25}]
    tap $tap $xring [expr {$ybottom - 0.25}] [expr {$xring + 0.5}] [expr {$ytopstrip + 0.25}]
    tap $tap [expr {$xright - 0.5}] [expr {$ybottom - 0.25}] $xright [expr {$ytopstrip + 0.25}]
    if {$well eq "n"} {
        rect nwell [expr {$xring - 1.0}] [expr {$ybottom - 1.25}] [expr {$xright + 1.0}] [expr {$ytopstrip + 1.25}]
        return [expr {$ytopstrip + 1.25}]
    }
    return [expr {$ytopstrip + 0.25}]
}
