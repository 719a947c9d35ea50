# lift_biquad: the trunks on the left, then lift_output and both geomean cells side by side, the state
# capacitors, lead resistors and preset switches over lift_output, and the port channel on top

set ports {vdd vss u i0a i0b ib_q1 ib_q2 ib_out vmid settle v1 v2 vout}
set nets {vdd vss - i0a - - i0b - - ib_q1 - ib_q2 - ib_out vmid - - vout}

# the state nets get their own trunks beside the preset band, which keeps their tracks short
set state_nets {settle - u - - v1 - - v2 - - c1 - - c2}

# the lead resistors are rhigh like the degeneration, whose lag they track
set lead rhigh

begin_cell lift_biquad

# subcells in a row from the right of the trunks, lift_output first
set xtrunk 1.0
set xcells [expr {$xtrunk + [llength $nets] * $pitch + 2.0}]
set placements [list \
    xout lift_output $output_ports $output_top $output_right {vdd vdd vss vss v2 v2 vmid vmid ibias ib_out vfb vout vout vout} \
    xcell1 lift_geomean $geomean_ports $geomean_top $geomean_right {vdd vdd vss vss ix i0a vp u vn v2 ibias ib_q1 iout v1} \
    xcell2 lift_geomean $geomean_ports $geomean_top $geomean_right {vdd vdd vss vss ix i0b vp v1 vn v2 ibias ib_q2 iout v2}]
set x $xcells
set highest 0
foreach {name cellname trunkxs top right connections} $placements {
    set origin($name) $x
    place $name $cellname $x 0
    foreach {port net} $connections {
        terminal $net [expr {$x + [dict get $trunkxs $port]}] $top port
    }
    set x [expr {$x + $right + 2.0}]
    set highest [expr {max($highest, $top)}]
}

# lead resistors and preset switches level with the degeneration of cell 1 and close to it, and the
# state trunks left of them
set presets [list \
    {xsw1 sg13_lv_nmos 2 0.13 v1 settle u} \
    {xsw2 sg13_lv_nmos 2 0.13 v2 settle u} \
    [list xrl1 $lead 1 5.6 v1 c1] \
    [list xrl2 $lead 1 5.6 v2 c2]]
set xright [expr {$origin(xcell1) - 1.0}]
set xrow [expr {$xright - 1.5 - [row_width 2.0 $presets]}]
set xring [expr {$xrow - 1.5}]
set xstate [expr {$xring - 1.5 - ([llength $state_nets] - 1) * $pitch}]

# C1 below C2 over lift_output, clear of its port wires, each four 18.25 um units in parallel (one
# 36.5 um square in the netlist); the top plates' straps run right on metal5 to the state trunks and
# the bottom plates' left to vss
set side 18.25
set unit [expr {$side + 1.2}]
set xbase [expr {$xstate - 2 * $unit - 8.0}]
foreach {name net ybase} [list c1 c1 [expr {$output_top + 4.0}] c2 c2 [expr {$output_top + 4.0 + 2 * $unit + 6.0}]] {
    foreach {column row} {0 0 1 0 0 1 1 1} {
        mim x${name}_$column$row $side [expr {$xbase + ($column + 0.5) * $unit}] [expr {$ybase + ($row + 0.5) * $unit}]
    }
    rect metal6 [expr {$xbase + 0.8}] [expr {$ybase + 0.8}] [expr {$xbase + 2 * $unit - 0.8}] [expr {$ybase + 2 * $unit - 0.8}]
    rect metal5 [expr {$xbase - 0.5}] [expr {$ybase + 1.0}] [expr {$xbase + 0.5}] [expr {$ybase + 2.0}]
    strap vss [expr {$ybase + 1.5}] $xbase
    set ystrap [expr {$ybase + 2 * $unit - 3.0}]
    set xedge [expr {$xbase + 2 * $unit}]
    top_plate_strap [expr {$xedge - 2.0}] [expr {$xedge + 3.0}] $ystrap
    strap $net $ystrap [expr {$xedge + 1.5}]
}

# lift_output's port wires pass over on metal4
set ytop [band p [expr {$geomean_resistor_y - [band_offset $presets]}] $presets 2.0]

# subcell ports meet their nets in one channel over the cells
set y [channel [expr {max($highest, $ytop) + 1.0}] 1 port metal4 via3 \
    {vdd vss - i0a - - i0b - - ib_q1 - ib_q2 - ib_out vmid - - vout - - settle - u - - v1 - - v2}]

set top [expr {$y + 1.0}]
trunks $xtrunk $nets $ports $top
trunks $xstate $state_nets $ports $top
save lift_biquad
