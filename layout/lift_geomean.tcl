# lift_geomean: bands from the bottom up, the FVF capacitor and the trunks on the left
# dummies (all terminals on the tap net) close every matched row

set ports {vdd vss ix vp vn ibias iout}

# fold and output sink units in two rows, interleaved in pairs, with the fold reference and the units of
# the vcn stack at the end of the second
set sinks_a {
    {xdn0 sg13_lv_nmos 8 8 vss vss vss}
    {xmfold0 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink0 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmsink1 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold1 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold2 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink2 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmsink3 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold3 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold4 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink4 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmsink5 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold5 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold6 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink6 sg13_lv_nmos 8 8 nsk vfold vss}
    {xdn1 sg13_lv_nmos 8 8 vss vss vss}
}
set sinks_b {
    {xdn2 sg13_lv_nmos 8 8 vss vss vss}
    {xmsink7 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold7 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold8 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink8 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmsink9 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold9 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold10 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink10 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmsink11 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold11 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold12 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink12 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmsink13 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfold13 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmfold14 sg13_lv_nmos 8 8 nfl vfold vss}
    {xmsink14 sg13_lv_nmos 8 8 nsk vfold vss}
    {xmfd sg13_lv_nmos 8 8 vfold vfold vss}
    {xmcns0 sg13_lv_nmos 8 8 ncn vfold vss}
    {xmcns1 sg13_lv_nmos 8 8 ncn vfold vss}
    {xdn3 sg13_lv_nmos 8 8 vss vss vss}
}

# sink and fold cascodes in quarters, interleaved, then the X follower
set cascodes {
    {xmsinkc0 sg13_lv_nmos 12 2 iout vcn nsk}
    {xmfoldc0 sg13_lv_nmos 12 2 nfc vcn nfl}
    {xmfoldt0 sg13_lv_nmos 12 2 na vcf nfc}
    {xmfoldt1 sg13_lv_nmos 12 2 na vcf nfc}
    {xmfoldc1 sg13_lv_nmos 12 2 nfc vcn nfl}
    {xmsinkc1 sg13_lv_nmos 12 2 iout vcn nsk}
    {xmsinkc2 sg13_lv_nmos 12 2 iout vcn nsk}
    {xmfoldc2 sg13_lv_nmos 12 2 nfc vcn nfl}
    {xmfoldt2 sg13_lv_nmos 12 2 na vcf nfc}
    {xmfoldt3 sg13_lv_nmos 12 2 na vcf nfc}
    {xmfoldc3 sg13_lv_nmos 12 2 nfc vcn nfl}
    {xmsinkc3 sg13_lv_nmos 12 2 iout vcn nsk}
    {xmfx sg13_lv_nmos 16 0.5 vx vx ix}
}

# bias mirrors and replicas
set biases {
    {xmbias0 sg13_lv_nmos 4 8 ibias ibias vss}
    {xmbias1 sg13_lv_nmos 4 8 ibias ibias vss}
    {xmbias2 sg13_lv_nmos 4 8 ibias ibias vss}
    {xmbias3 sg13_lv_nmos 4 8 ibias ibias vss}
    {xmpb sg13_lv_nmos 4 8 pbias ibias vss}
    {xmcpn sg13_lv_nmos 4 8 vcp ibias vss}
    {xmx sg13_lv_nmos 1 4 ix vx vss}
    {xmfrd sg13_lv_nmos 4 16 vfr vfr vss}
    {xmfxn sg13_lv_nmos 4 16 ix vfr vss}
    {xmcnd sg13_lv_nmos 0.5 6 vcn vcn ncn}
    {xmcfd sg13_lv_nmos 3 2 vcf vcf nrep}
    {xmcfr sg13_lv_nmos 1 12 nrep nrep vss}
}

# averager inputs and tails: the four averagers interleaved about one centre
proc averager_row {kind w l order {dummies {0 1}}} {
    set gates {pm {vx xyp xyp vp} pr {vp yp yp vp} nm {vx xyn xyn vn} nr {vn yn yn vn}}
    set drains {pm {d1_pm vdd xyp vdd} pr {d1_pr vdd yp vdd} nm {d1_nm vdd xyn vdd} nr {d1_nr vdd yn vdd}}
    set entries [list [list x${kind}d[lindex $dummies 0] sg13_lv_nmos $w $l vss vss vss]]
    foreach {path index} $order {
        set source s${index}_$path
        if {$kind eq "a"} {
            set drain [lindex [dict get $drains $path] [expr {$index - 1}]]
            set gate [lindex [dict get $gates $path] [expr {$index - 1}]]
        } else {
            set drain $source
            set source vss
            set gate ibias
        }
        lappend entries [list xm${kind}${index}_$path sg13_lv_nmos $w $l $drain $gate $source]
    }
    lappend entries [list x${kind}d[lindex $dummies 1] sg13_lv_nmos $w $l vss vss vss]
    return $entries
}
set inputs [averager_row a 4 1 {pm 1 pr 1 pm 2 pr 2 nm 1 nr 1 nm 2 nr 2 nr 3 nm 3 nr 4 nm 4 pr 3 pm 3 pr 4 pm 4}]
set tails12 [averager_row t 4 8 {pm 1 pr 1 nm 1 nr 1 nr 2 nm 2 pr 2 pm 2}]
set tails34 [averager_row t 4 8 {pm 3 pr 3 nm 3 nr 3 nr 4 nm 4 pr 4 pm 4} {2 3}]

# translinear units: XY against Y, common centroid
set translinear {
    {xtd0 sg13_lv_nmos 1 4 vss vss vss}
    {xmxyp0 sg13_lv_nmos 1 4 na xyp vss}
    {xmyn0 sg13_lv_nmos 1 4 na yn myn}
    {xmxyn0 sg13_lv_nmos 1 4 nb xyn vss}
    {xmyp0 sg13_lv_nmos 1 4 nb yp myp}
    {xmyp1 sg13_lv_nmos 1 4 myp yp vss}
    {xmxyn1 sg13_lv_nmos 1 4 nb xyn vss}
    {xmyn1 sg13_lv_nmos 1 4 myn yn vss}
    {xmxyp1 sg13_lv_nmos 1 4 na xyp vss}
    {xtd1 sg13_lv_nmos 1 4 vss vss vss}
}

# degeneration beside each other in the averager order
set resistors {}
foreach path {pm pr nm nr} {
    lappend resistors [list xrd1_$path rhigh 0.5 88 s1_$path s2_$path]
    lappend resistors [list xrd2_$path rhigh 0.5 88 s3_$path s4_$path]
}

# averager loads, matched, then the pmos biases
set loads {
    {xld0 sg13_lv_pmos 2 4 vdd vdd vdd}
    {xmm1_pm sg13_lv_pmos 2 4 d1_pm d1_pm vdd}
    {xmm1_pr sg13_lv_pmos 2 4 d1_pr d1_pr vdd}
    {xmm1_nm sg13_lv_pmos 2 4 d1_nm d1_nm vdd}
    {xmm1_nr sg13_lv_pmos 2 4 d1_nr d1_nr vdd}
    {xmm3_nr sg13_lv_pmos 2 4 yn d1_nr vdd}
    {xmm3_nm sg13_lv_pmos 2 4 xyn d1_nm vdd}
    {xmm3_pr sg13_lv_pmos 2 4 yp d1_pr vdd}
    {xmm3_pm sg13_lv_pmos 2 4 xyp d1_pm vdd}
    {xld1 sg13_lv_pmos 2 4 vdd vdd vdd}
    {xmfxp0 sg13_lv_pmos 2 4 vx pbias vdd}
    {xmfrp0 sg13_lv_pmos 2 4 vfr pbias vdd}
    {xmpbd sg13_lv_pmos 2 2 pbias pbias vdd}
    {xmfp sg13_lv_pmos 2 2 vfold pbias vdd}
    {xmcnp sg13_lv_pmos 2 2 vcn pbias vdd}
    {xmcfp sg13_lv_pmos 2 2 vcf pbias vdd}
    {xmcpb sg13_lv_pmos 0.5 4.5 vcp vcp vdd}
}

# output mirror with cascodes, common centroid
# Each 32 um mirror device is two 16 um halves in parallel, because one 32 um finger would put the middle
# of its channel out of latch-up distance from the ntap ring.
set mirror {
    {xmd0 sg13_lv_pmos 16 1 vdd vdd vdd}
    {xmab0 sg13_lv_pmos 16 1 naa na vdd}
    {xmbb0 sg13_lv_pmos 16 1 nbb nb vdd}
    {xmobb0 sg13_lv_pmos 16 1 nob nb vdd}
    {xmoab0 sg13_lv_pmos 16 1 noa na vdd}
    {xmoac sg13_lv_pmos 16 0.5 iout vcp noa}
    {xmobc sg13_lv_pmos 16 0.5 na vcp nob}
    {xmbc sg13_lv_pmos 16 0.5 nb vcp nbb}
    {xmac sg13_lv_pmos 16 0.5 na vcp naa}
    {xmoab1 sg13_lv_pmos 16 1 noa na vdd}
    {xmobb1 sg13_lv_pmos 16 1 nob nb vdd}
    {xmbb1 sg13_lv_pmos 16 1 nbb nb vdd}
    {xmab1 sg13_lv_pmos 16 1 naa na vdd}
    {xmd1 sg13_lv_pmos 16 1 vdd vdd vdd}
}

begin_cell lift_geomean
set channel_order {xyp - - yp - - xyn - - yn - -}
set diode_nets {xyp yp xyn yn}

# capacitors left of the trunks, each level with the devices of its node
set side 18
set xcap 1.0
set xplate [expr {$xcap + $side + 1.2}]

# the averager outputs set the lag of the cell, so their trunks stand nearest the rows
set nets {ibias - - ix - - vdd - - vp - - vss - - vn - - iout - - vx vfr vfold vcn vcf vcp pbias na nb naa nbb noa nob nsk nfl nfc ncn nrep
    myp myn d1_pm d1_pr d1_nm d1_nr
    s1_pm s2_pm s3_pm s4_pm s1_pr s2_pr s3_pr s4_pr s1_nm s2_nm s3_nm s4_nm s1_nr s2_nr s3_nr s4_nr
    - - xyp - - yp - - xyn - - yn}
set xtrunk [expr {$xplate + 4.0}]
set xring [expr {$xtrunk + [llength $nets] * $pitch + 1.0}]
set xrow [expr {$xring + 1.5}]
set widest 0
foreach group [list $sinks_a $sinks_b $cascodes $biases $inputs $tails12 $tails34 $translinear $mirror $loads] {
    set widest [expr {max($widest, [row_width 0.6 $group])}]
}
set widest [expr {max($widest, [row_width 1.5 $resistors])}]
set xright [expr {$xrow + $widest + 1.5}]

set y 0
set y [band p $y $sinks_a]
set y [band p $y $sinks_b]
set ycascodes $y
set y [band p $y $cascodes]
set y [band p $y $biases]
set y [band p $y $tails12]
set ytails $y
set y [band p $y $tails34]
set y [band p $y $inputs]
set y [band p $y $translinear]
set y [expr {$y + 1.5}]
set y [band n $y $loads]
set y [band n $y $mirror]
set ymirror $row_y
set y [expr {$y + 1.5}]
set y [band p $y $resistors 1.5]
set geomean_resistor_y $row_y

# Cfx at the foot, Ccn by the nmos cascodes, Cib between the two rows of tails, Ccp by the pmos cascodes
set ycfx 1.0
set yccn [expr {max($ycfx + $side + 2.0, $ycascodes)}]
set ycib [expr {max($yccn + $side + 2.0, $ytails - $side / 2.0)}]
decap xcfx $side $xcap $ycfx ix vss
decap xccn $side $xcap $yccn vcn vss
decap xcib $side $xcap $ycib ibias vss
decap xccp $side $xcap [expr {$ymirror - $side / 2.0}] vdd vcp

set top [expr {$y + 1.0}]
trunks $xtrunk $nets $ports $top
set geomean_ports [array get trunkx]
set geomean_top $top
set geomean_right [expr {$xright + 1.0}]
save lift_geomean
