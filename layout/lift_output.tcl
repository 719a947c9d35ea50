# lift_output: bands from the bottom up, the two capacitors and the trunks on the left

set ports {vdd vss v2 vmid ibias vfb vout}

proc numbered {prefix first last type w l drain gate source} {
    set entries {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend entries [list $prefix$index $type $w $l $drain $gate $source]
    }
    return $entries
}

# output sinks with the tail and bias mirrors in the middle
set sinks [concat \
    {{xsd0 sg13_lv_nmos 2 8 vss vss vss}} \
    [numbered xmos 0 3 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xmbias0 sg13_lv_nmos 2 8 ibias ibias vss}
     {xmbias1 sg13_lv_nmos 2 8 ibias ibias vss}} \
    [numbered xmos 4 7 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xsd1 sg13_lv_nmos 2 8 vss vss vss}}]
set sinks2 [concat \
    {{xsd2 sg13_lv_nmos 2 8 vss vss vss}} \
    [numbered xmos 8 9 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xmpref sg13_lv_nmos 2 8 prep ibias vss}
     {xmfolsink sg13_lv_nmos 2 8 vrep ibias vss}} \
    [numbered xmos 10 11 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xsd3 sg13_lv_nmos 2 8 vss vss vss}}]

# DDA tails, two for each input device, common centroid
set tails {
    {xsd4 sg13_lv_nmos 2 8 vss vss vss}
    {xmtsa1_0 sg13_lv_nmos 2 8 sa1 ibias vss}
    {xmtsb1_0 sg13_lv_nmos 2 8 sb1 ibias vss}
    {xmtsb2_0 sg13_lv_nmos 2 8 sb2 ibias vss}
    {xmtsa2_0 sg13_lv_nmos 2 8 sa2 ibias vss}
    {xmtsa2_1 sg13_lv_nmos 2 8 sa2 ibias vss}
    {xmtsb2_1 sg13_lv_nmos 2 8 sb2 ibias vss}
    {xmtsb1_1 sg13_lv_nmos 2 8 sb1 ibias vss}
    {xmtsa1_1 sg13_lv_nmos 2 8 sa1 ibias vss}
    {xsd5 sg13_lv_nmos 2 8 vss vss vss}
}

# DDA input quad, common centroid, its degeneration resistors, then the replica follower and the zero resistor
# The band is as tall as its 25.5 um resistors, so its ring is over 20 um from the replica sink in the
# middle: a substrate tap column beside that sink keeps all of its N+ Activ within 20 um of a tie (LU.b).
set quad {
    {xqd0 sg13_lv_nmos 16 1 vss vss vss}
    {xma1 sg13_lv_nmos 16 1 nl v2 sa1}
    {xmb1 sg13_lv_nmos 16 1 nl vmid sb1}
    {xmb2 sg13_lv_nmos 16 1 nr vfb sb2}
    {xma2 sg13_lv_nmos 16 1 nr vrep sa2}
    {xqd1 sg13_lv_nmos 16 1 vss vss vss}
    {xrda rhigh 0.5 25.5 sa1 sa2}
    {xmfol sg13_lv_nmos 20 0.5 vdd nd vrep}
    {xrdb rhigh 0.5 25.5 sb1 sb2}
    {xmrep sg13_lv_nmos 1 4 nd vrep vss}
    {xtap ptap 0.5 20 vss}
    {xrz rppd 0.5 40 vout cz}
}

# DDA loads and the output source
set sources [concat \
    {{xld0 sg13_lv_pmos 4 2 vdd vdd vdd}} \
    [numbered xmo 0 5 sg13_lv_pmos 4 2 vout nl vdd] \
    {{xml1_0 sg13_lv_pmos 4 2 nl nr vdd}
     {xml2_0 sg13_lv_pmos 4 2 nr nr vdd}
     {xml1_1 sg13_lv_pmos 4 2 nl nr vdd}
     {xml2_1 sg13_lv_pmos 4 2 nr nr vdd}
     {xml2_2 sg13_lv_pmos 4 2 nr nr vdd}
     {xml1_2 sg13_lv_pmos 4 2 nl nr vdd}
     {xml2_3 sg13_lv_pmos 4 2 nr nr vdd}
     {xml1_3 sg13_lv_pmos 4 2 nl nr vdd}} \
    [numbered xmo 6 11 sg13_lv_pmos 4 2 vout nl vdd] \
    {{xld1 sg13_lv_pmos 4 2 vdd vdd vdd}}]

# replica current source, 6 diode units among the 17 output units
set replica {{xrd0 sg13_lv_pmos 1 4 vdd vdd vdd}}
set unit 0
foreach group {3 3 3 3 3 2} diode {0 1 2 3 4 5} {
    for {set count 0} {$count < $group} {incr count} {
        lappend replica [list xmrep$unit sg13_lv_pmos 1 4 nd prep vdd]
        incr unit
    }
    lappend replica [list xmprep$diode sg13_lv_pmos 1 4 prep prep vdd]
}
lappend replica {xrd1 sg13_lv_pmos 1 4 vdd vdd vdd}

begin_cell lift_output

# capacitors left of the trunks: Cnd to ground, Cc from cz to nl
set xcap 1.0
mim xcnd 12 [expr {$xcap + 6.6}] 7.6
set xplate [expr {$xcap + 13.2}]
rect metal5 [expr {$xplate - 0.5}] 2.0 [expr {$xplate + 0.5}] 3.0
strap vss 2.5 $xplate
top_plate_strap [expr {$xcap + 6.0}] [expr {$xplate + 3.0}] 11.0
strap nd 11.0 [expr {$xplate + 1.5}]

mim xccc 17 [expr {$xcap + 9.1}] 28.1
set xplate [expr {$xcap + 18.2}]
rect metal5 [expr {$xplate - 0.5}] 21.0 [expr {$xplate + 0.5}] 22.0
strap nl 21.5 $xplate
top_plate_strap [expr {$xcap + 8.5}] [expr {$xplate + 3.0}] 34.0
strap cz 34.0 [expr {$xplate + 1.5}]

set nets {vdd vss - - v2 - - vmid ibias - - vfb vout - - nd vrep prep sa1 sa2 sb1 sb2 nl nr cz}
set xtrunk [expr {$xcap + 23.0}]
set xring [expr {$xtrunk + [llength $nets] * $pitch + 1.0}]
set xrow [expr {$xring + 1.5}]
set widest 0
foreach group [list $sinks $sinks2 $tails $quad $sources $replica] {
    set widest [expr {max($widest, [row_width 0.6 $group])}]
}
set xright [expr {$xrow + $widest + 1.5}]

set y 0
set y [band p $y $sinks]
set y [band p $y $sinks2]
set y [band p $y $tails]
set y [band p $y $quad]
set y [expr {$y + 1.5}]
set y [band n $y $sources]
set y [band n $y $replica]

set top [expr {$y + 1.0}]
trunks $xtrunk $nets $ports $top
set output_ports [array get trunkx]
set output_top $top
set output_right [expr {$xright + 1.0}]
save lift_output
