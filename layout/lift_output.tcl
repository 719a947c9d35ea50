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
     {xmta sg13_lv_nmos 2 8 ta ibias vss}
     {xmtb sg13_lv_nmos 2 8 tb ibias vss}
     {xmbias1 sg13_lv_nmos 2 8 ibias ibias vss}} \
    [numbered xmos 4 7 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xsd1 sg13_lv_nmos 2 8 vss vss vss}}]
set sinks2 [concat \
    {{xsd2 sg13_lv_nmos 2 8 vss vss vss}} \
    [numbered xmos 8 9 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xmvfeed sg13_lv_nmos 2 8 pv ibias vss}
     {xmfolsink sg13_lv_nmos 2 8 vrep ibias vss}} \
    [numbered xmos 10 11 sg13_lv_nmos 2 8 vout ibias vss] \
    {{xsd3 sg13_lv_nmos 2 8 vss vss vss}}]

# DDA input quad, common centroid, then the replica follower and the zero resistor
set quad {
    {xqd0 sg13_lv_nmos 16 1 vss vss vss}
    {xma1 sg13_lv_nmos 16 1 nl v2 ta}
    {xmb1 sg13_lv_nmos 16 1 nl vmid tb}
    {xmb2 sg13_lv_nmos 16 1 nr vfb tb}
    {xma2 sg13_lv_nmos 16 1 nr vrep ta}
    {xqd1 sg13_lv_nmos 16 1 vss vss vss}
    {xmfol sg13_lv_nmos 20 0.5 vdd nd vrep}
    {xmrep sg13_lv_nmos 1 4 nd vrep vss}
    {xrz rppd 0.5 10 vout cz}
}

# DDA loads and the output source
set sources [concat \
    {{xld0 sg13_lv_pmos 4 2 vdd vdd vdd}} \
    [numbered xmo 0 5 sg13_lv_pmos 4 2 vout nl vdd] \
    {{xml1 sg13_lv_pmos 4 2 nl nr vdd}
     {xml2 sg13_lv_pmos 4 2 nr nr vdd}} \
    [numbered xmo 6 11 sg13_lv_pmos 4 2 vout nl vdd] \
    {{xld1 sg13_lv_pmos 4 2 vdd vdd vdd}}]

# replica current source 1:1, with the Vov0 level shift's source
set replica {
    {xrd0 sg13_lv_pmos 8 4 vdd vdd vdd}
    {xmvdiode sg13_lv_pmos 2 4 pv pv vdd}
    {xmprep0 sg13_lv_pmos 8 4 prep prep vdd}
    {xmrep0 sg13_lv_pmos 8 4 nd prep vdd}
    {xmrep1 sg13_lv_pmos 8 4 nd prep vdd}
    {xmprep1 sg13_lv_pmos 8 4 prep prep vdd}
    {xmvsrc sg13_lv_pmos 2 4 nb pv vdd}
    {xrd1 sg13_lv_pmos 8 4 vdd vdd vdd}
}

# Vov0 reference: the 16 near-VT units around the beta-tracking unit, and the level-shift segments
# turned end for end so that each joint stays in one channel
set reference [list {xvd0 sg13_lv_nmos 1 4 vss vss vss}]
for {set unit 1} {$unit <= 8} {incr unit} {
    lappend reference [list xmva$unit sg13_lv_nmos 1 4 na na vss]
}
lappend reference {xmpref sg13_lv_nmos 1 4 prep nb vss}
for {set unit 9} {$unit <= 16} {incr unit} {
    lappend reference [list xmva$unit sg13_lv_nmos 1 4 na na vss]
}
lappend reference {xvd1 sg13_lv_nmos 1 4 vss vss vss}
# the segments get a band of their own, so no device sits farther than the latch-up rule allows from a tap
set segments {}
set joints {nb nr1 nr2 nr3 nr4 nr5 nr6 nr7 na}
for {set segment 1} {$segment <= 8} {incr segment} {
    set upper [lindex $joints [expr {$segment - 1}]]
    set lower [lindex $joints $segment]
    if {$segment % 2 == 0} {
        lassign [list $lower $upper] upper lower
    }
    lappend segments [list xrvov$segment rppd 0.5 56 $upper $lower]
}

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

set nets {vdd vss - - v2 - - vmid ibias - - vfb vout - - nd vrep prep ta tb nl nr cz pv nb na nr1 nr2 nr3 nr4 nr5 nr6 nr7}
set xtrunk [expr {$xcap + 23.0}]
set xring [expr {$xtrunk + [llength $nets] * $pitch + 1.0}]
set xrow [expr {$xring + 1.5}]
set widest 0
foreach group [list $segments $reference $sinks $sinks2 $quad $sources $replica] {
    set widest [expr {max($widest, [row_width 0.6 $group])}]
}
set xright [expr {$xrow + $widest + 1.5}]

set y 0
set y [band p $y $segments 1.2]
set y [band p $y $reference]
set y [band p $y $sinks]
set y [band p $y $sinks2]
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
