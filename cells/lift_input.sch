v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vin}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=tap_hi}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=tap_mid}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=tap_lo}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vmid}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=cal}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=settle}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=tone}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=ibias}
C {opin.sym} -400 -70 0 0 {name=p12 lab=u}
C {opin.sym} -400 -40 0 0 {name=p13 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_calb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN_calb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP_settleb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=settle}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN_settleb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=settle}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP_toneb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=tone}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=toneb}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_toneb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=toneb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=tone}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP_sm1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=smb}
C {lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MP_sm2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=settle}
C {lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=smb}
C {lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN_sm1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=smb}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MN_sm2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l37 sig_type=std_logic lab=nsm}
C {lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=settle}
C {lab_pin.sym} 340 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MP_sm l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l42 sig_type=std_logic lab=smb}
C {lab_pin.sym} 660 290 0 1 {name=l43 sig_type=std_logic lab=sm}
C {lab_pin.sym} 660 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MN_sm l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l45 sig_type=std_logic lab=sm}
C {lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=smb}
C {lab_pin.sym} 980 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MP_sh1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l50 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1300 290 0 1 {name=l51 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1300 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MP_sh2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l54 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 1620 290 0 1 {name=l55 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1620 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=MP_sh3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 260 0 0 {name=l58 sig_type=std_logic lab=tone}
C {lab_pin.sym} 1940 290 0 1 {name=l59 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1940 260 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=MN_sh1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l61 sig_type=std_logic lab=shb}
C {lab_pin.sym} 2220 260 0 0 {name=l62 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2260 290 0 1 {name=l63 sig_type=std_logic lab=nsh1}
C {lab_pin.sym} 2260 260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN_sh2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l65 sig_type=std_logic lab=nsh1}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 20 550 0 1 {name=l67 sig_type=std_logic lab=nsh2}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MN_sh3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l69 sig_type=std_logic lab=nsh2}
C {lab_pin.sym} 300 520 0 0 {name=l70 sig_type=std_logic lab=tone}
C {lab_pin.sym} 340 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MP_sh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l74 sig_type=std_logic lab=shb}
C {lab_pin.sym} 660 550 0 1 {name=l75 sig_type=std_logic lab=sh}
C {lab_pin.sym} 660 520 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MN_sh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l77 sig_type=std_logic lab=sh}
C {lab_pin.sym} 940 520 0 0 {name=l78 sig_type=std_logic lab=shb}
C {lab_pin.sym} 980 550 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MP_sl1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l82 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1300 550 0 1 {name=l83 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1300 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MP_sl2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l86 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 1620 550 0 1 {name=l87 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1620 520 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=MP_sl3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 520 0 0 {name=l90 sig_type=std_logic lab=toneb}
C {lab_pin.sym} 1940 550 0 1 {name=l91 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1940 520 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=MN_sl1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l93 sig_type=std_logic lab=slb}
C {lab_pin.sym} 2220 520 0 0 {name=l94 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2260 550 0 1 {name=l95 sig_type=std_logic lab=nsl1}
C {lab_pin.sym} 2260 520 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN_sl2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 sig_type=std_logic lab=nsl1}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 20 810 0 1 {name=l99 sig_type=std_logic lab=nsl2}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MN_sl3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l101 sig_type=std_logic lab=nsl2}
C {lab_pin.sym} 300 780 0 0 {name=l102 sig_type=std_logic lab=toneb}
C {lab_pin.sym} 340 810 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MP_sl l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l106 sig_type=std_logic lab=slb}
C {lab_pin.sym} 660 810 0 1 {name=l107 sig_type=std_logic lab=sl}
C {lab_pin.sym} 660 780 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MN_sl l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l109 sig_type=std_logic lab=sl}
C {lab_pin.sym} 940 780 0 0 {name=l110 sig_type=std_logic lab=slb}
C {lab_pin.sym} 980 810 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 780 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=MN_tg_vin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l113 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1260 780 0 0 {name=l114 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1300 810 0 1 {name=l115 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1300 780 0 1 {name=l116 sig_type=std_logic lab=vss}
T {equal on every input, wide for slow} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MP_tg_vin l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l117 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1580 780 0 0 {name=l118 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1620 810 0 1 {name=l119 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1620 780 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=MN_tg_tap_mid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 1 {name=l121 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1900 780 0 0 {name=l122 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1940 810 0 1 {name=l123 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 1940 780 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 780 0 0 {name=MP_tg_tap_mid l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 1 {name=l125 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 2220 780 0 0 {name=l126 sig_type=std_logic lab=smb}
C {lab_pin.sym} 2260 810 0 1 {name=l127 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 2260 780 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN_tg_tap_hi l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l129 sig_type=std_logic lab=vsel}
C {lab_pin.sym} -20 1040 0 0 {name=l130 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 1070 0 1 {name=l131 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 20 1040 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MP_tg_tap_hi l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l133 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 300 1040 0 0 {name=l134 sig_type=std_logic lab=shb}
C {lab_pin.sym} 340 1070 0 1 {name=l135 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 340 1040 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=MN_tg_tap_lo l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l137 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 620 1040 0 0 {name=l138 sig_type=std_logic lab=sl}
C {lab_pin.sym} 660 1070 0 1 {name=l139 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 660 1040 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=MP_tg_tap_lo l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l141 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 940 1040 0 0 {name=l142 sig_type=std_logic lab=slb}
C {lab_pin.sym} 980 1070 0 1 {name=l143 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 980 1040 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MN_bias1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l145 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1260 1040 0 0 {name=l146 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 1070 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1040 0 1 {name=l148 sig_type=std_logic lab=vss}
T {unit 1.25 uA} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MN_bias2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l149 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 1040 0 0 {name=l150 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 1070 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=MN_pref l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 1 {name=l153 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1900 1040 0 0 {name=l154 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1940 1070 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1040 0 1 {name=l156 sig_type=std_logic lab=vss}
T {unit, copies 8 % high at 0.73 V} 1960 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1040 0 0 {name=MP_prep1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1040 0 0 {name=l158 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2260 1070 0 1 {name=l159 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2260 1040 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {6 to 17: 3.8 uA} 2280 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP_prep2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 1330 0 1 {name=l163 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 1300 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=MP_prep3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1300 0 0 {name=l166 sig_type=std_logic lab=prep}
C {lab_pin.sym} 340 1330 0 1 {name=l167 sig_type=std_logic lab=prep}
C {lab_pin.sym} 340 1300 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=MP_prep4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1300 0 0 {name=l170 sig_type=std_logic lab=prep}
C {lab_pin.sym} 660 1330 0 1 {name=l171 sig_type=std_logic lab=prep}
C {lab_pin.sym} 660 1300 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MP_prep5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l174 sig_type=std_logic lab=prep}
C {lab_pin.sym} 980 1330 0 1 {name=l175 sig_type=std_logic lab=prep}
C {lab_pin.sym} 980 1300 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=MP_prep6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1300 0 0 {name=l178 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1300 1330 0 1 {name=l179 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1300 1300 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MP_rep1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1300 0 0 {name=l182 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1620 1330 0 1 {name=l183 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1620 1300 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1300 0 0 {name=MP_rep2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1300 0 0 {name=l186 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1940 1330 0 1 {name=l187 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1940 1300 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1300 0 0 {name=MP_rep3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1300 0 0 {name=l190 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2260 1330 0 1 {name=l191 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2260 1300 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP_rep4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l194 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 1590 0 1 {name=l195 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1560 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=MP_rep5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1560 0 0 {name=l198 sig_type=std_logic lab=prep}
C {lab_pin.sym} 340 1590 0 1 {name=l199 sig_type=std_logic lab=nd}
C {lab_pin.sym} 340 1560 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=MP_rep6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1560 0 0 {name=l202 sig_type=std_logic lab=prep}
C {lab_pin.sym} 660 1590 0 1 {name=l203 sig_type=std_logic lab=nd}
C {lab_pin.sym} 660 1560 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1560 0 0 {name=MP_rep7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1560 0 0 {name=l206 sig_type=std_logic lab=prep}
C {lab_pin.sym} 980 1590 0 1 {name=l207 sig_type=std_logic lab=nd}
C {lab_pin.sym} 980 1560 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=MP_rep8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1560 0 0 {name=l210 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1300 1590 0 1 {name=l211 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1300 1560 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=MP_rep9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1560 0 0 {name=l214 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1620 1590 0 1 {name=l215 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1620 1560 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1560 0 0 {name=MP_rep10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1560 0 0 {name=l218 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1940 1590 0 1 {name=l219 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1940 1560 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1560 0 0 {name=MP_rep11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1560 0 0 {name=l222 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2260 1590 0 1 {name=l223 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2260 1560 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MP_rep12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l226 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 1850 0 1 {name=l227 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1820 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1820 0 0 {name=MP_rep13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1820 0 0 {name=l230 sig_type=std_logic lab=prep}
C {lab_pin.sym} 340 1850 0 1 {name=l231 sig_type=std_logic lab=nd}
C {lab_pin.sym} 340 1820 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=MP_rep14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1820 0 0 {name=l234 sig_type=std_logic lab=prep}
C {lab_pin.sym} 660 1850 0 1 {name=l235 sig_type=std_logic lab=nd}
C {lab_pin.sym} 660 1820 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1820 0 0 {name=MP_rep15 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1820 0 0 {name=l238 sig_type=std_logic lab=prep}
C {lab_pin.sym} 980 1850 0 1 {name=l239 sig_type=std_logic lab=nd}
C {lab_pin.sym} 980 1820 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=MP_rep16 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1820 0 0 {name=l242 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1300 1850 0 1 {name=l243 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1300 1820 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=MP_rep17 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1820 0 0 {name=l246 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1620 1850 0 1 {name=l247 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1620 1820 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1820 0 0 {name=MN_rep l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 1 {name=l249 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1900 1820 0 0 {name=l250 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1940 1850 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1820 0 1 {name=l252 sig_type=std_logic lab=vss}
T {unit state device} 1960 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1820 0 0 {name=MN_fol l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1790 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1820 0 0 {name=l254 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2260 1850 0 1 {name=l255 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2260 1820 0 1 {name=l256 sig_type=std_logic lab=vss}
T {weak inversion: nd 0.1 to 0.3 V above vrep} 2280 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MN_folsink l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l257 sig_type=std_logic lab=vrep}
C {lab_pin.sym} -20 2080 0 0 {name=l258 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2110 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l260 sig_type=std_logic lab=vss}
T {unit} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2080 0 0 {name=C_nd model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l261 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 2110 0 1 {name=l262 sig_type=std_logic lab=vss}
T {dominant pole of the replica loop} 360 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2080 0 0 {name=MN_taila1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l263 sig_type=std_logic lab=ta}
C {lab_pin.sym} 620 2080 0 0 {name=l264 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 2110 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2080 0 1 {name=l266 sig_type=std_logic lab=vss}
T {two units a tail for gm} 680 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2080 0 0 {name=MN_tailb1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 1 {name=l267 sig_type=std_logic lab=tb}
C {lab_pin.sym} 940 2080 0 0 {name=l268 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 2110 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2080 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2080 0 0 {name=MN_taila2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 1 {name=l271 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1260 2080 0 0 {name=l272 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 2110 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2080 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MN_tailb2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l275 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1580 2080 0 0 {name=l276 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 2110 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2080 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2080 0 0 {name=MN_a1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 1 {name=l279 sig_type=std_logic lab=y}
C {lab_pin.sym} 1900 2080 0 0 {name=l280 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1940 2110 0 1 {name=l281 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1940 2080 0 1 {name=l282 sig_type=std_logic lab=vss}
T {weak inversion pairs} 1960 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2080 0 0 {name=MN_a2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2050 0 1 {name=l283 sig_type=std_logic lab=x}
C {lab_pin.sym} 2220 2080 0 0 {name=l284 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2260 2110 0 1 {name=l285 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2260 2080 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MN_b1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l287 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 2340 0 0 {name=l288 sig_type=std_logic lab=u}
C {lab_pin.sym} 20 2370 0 1 {name=l289 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 2340 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2340 0 0 {name=MN_b2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 1 {name=l291 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 2340 0 0 {name=l292 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 340 2370 0 1 {name=l293 sig_type=std_logic lab=tb}
C {lab_pin.sym} 340 2340 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2340 0 0 {name=MP_lx l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2340 0 0 {name=l296 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 2370 0 1 {name=l297 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 2340 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {l=0.5u: small caps on x and y} 680 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=MP_ly l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2340 0 0 {name=l300 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 2370 0 1 {name=l301 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 2340 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2340 0 0 {name=MP_out1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2340 0 0 {name=l304 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 2370 0 1 {name=l305 sig_type=std_logic lab=u}
C {lab_pin.sym} 1300 2340 0 1 {name=l306 sig_type=std_logic lab=vdd}
T {3 load units, 7.5 uA} 1320 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=MP_out2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2340 0 0 {name=l308 sig_type=std_logic lab=y}
C {lab_pin.sym} 1620 2370 0 1 {name=l309 sig_type=std_logic lab=u}
C {lab_pin.sym} 1620 2340 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2340 0 0 {name=MP_out3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 2340 0 0 {name=l312 sig_type=std_logic lab=y}
C {lab_pin.sym} 1940 2370 0 1 {name=l313 sig_type=std_logic lab=u}
C {lab_pin.sym} 1940 2340 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2340 0 0 {name=MN_out1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2310 0 1 {name=l315 sig_type=std_logic lab=u}
C {lab_pin.sym} 2220 2340 0 0 {name=l316 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2260 2370 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2340 0 1 {name=l318 sig_type=std_logic lab=vss}
T {6 units} 2280 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN_out2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l319 sig_type=std_logic lab=u}
C {lab_pin.sym} -20 2600 0 0 {name=l320 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2630 0 1 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MN_out3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 1 {name=l323 sig_type=std_logic lab=u}
C {lab_pin.sym} 300 2600 0 0 {name=l324 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 2630 0 1 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2600 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MN_out4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l327 sig_type=std_logic lab=u}
C {lab_pin.sym} 620 2600 0 0 {name=l328 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 2630 0 1 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MN_out5 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 1 {name=l331 sig_type=std_logic lab=u}
C {lab_pin.sym} 940 2600 0 0 {name=l332 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 2630 0 1 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2600 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MN_out6 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l335 sig_type=std_logic lab=u}
C {lab_pin.sym} 1260 2600 0 0 {name=l336 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 2630 0 1 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2600 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1600 2600 0 0 {name=R_z w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2570 0 1 {name=l339 sig_type=std_logic lab=y}
C {lab_pin.sym} 1600 2630 0 1 {name=l340 sig_type=std_logic lab=nz}
T {moves the zero left} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2600 0 0 {name=C_c model=cap_cmim w=7u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2570 0 1 {name=l341 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1920 2630 0 1 {name=l342 sig_type=std_logic lab=u}
T {miller} 1960 2640 0 0 0.2 0.2 {}
C {capa.sym} 2240 2600 0 0 {name=Cw_vsel m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 2570 0 1 {name=l343 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 2240 2630 0 1 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cw_vrep m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2830 0 1 {name=l345 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 0 2890 0 1 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 320 2860 0 0 {name=Cw_u m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 2830 0 1 {name=l347 sig_type=std_logic lab=u}
C {lab_pin.sym} 320 2890 0 1 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 640 2860 0 0 {name=Cw_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 2830 0 1 {name=l349 sig_type=std_logic lab=nd}
C {lab_pin.sym} 640 2890 0 1 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 960 2860 0 0 {name=Cw_x m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 2830 0 1 {name=l351 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 2890 0 1 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 1280 2860 0 0 {name=Cw_y m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 2830 0 1 {name=l353 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 2890 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 3120 0 0 {name=R_lp w=0.5u l=169u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 3090 0 1 {name=l355 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 3150 0 1 {name=l356 sig_type=std_logic lab=vlp}
T {10 Mohm on C_lp: 3 kHz, 0.3 % in band} 40 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3120 0 0 {name=C_lp model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l357 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 320 3150 0 1 {name=l358 sig_type=std_logic lab=vss}
T {5 pF: area against the length of R_lp} 360 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3120 0 0 {name=MN_fast l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 1 {name=l359 sig_type=std_logic lab=nf}
C {lab_pin.sym} 620 3120 0 0 {name=l360 sig_type=std_logic lab=cal}
C {lab_pin.sym} 660 3150 0 1 {name=l361 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 3120 0 1 {name=l362 sig_type=std_logic lab=vss}
T {small: in series with R_fast} 660 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3120 0 0 {name=MP_fast l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 1 {name=l363 sig_type=std_logic lab=vin}
C {lab_pin.sym} 940 3120 0 0 {name=l364 sig_type=std_logic lab=calb}
C {lab_pin.sym} 980 3150 0 1 {name=l365 sig_type=std_logic lab=nf}
C {lab_pin.sym} 980 3120 0 1 {name=l366 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 1280 3120 0 0 {name=R_fast w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3090 0 1 {name=l367 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1280 3150 0 1 {name=l368 sig_type=std_logic lab=vlp}
T {300 kohm: 1.5 us with C_lp} 1320 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=MN_ref_mid l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 1 {name=l369 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 3120 0 0 {name=l370 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1620 3150 0 1 {name=l371 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1620 3120 0 1 {name=l372 sig_type=std_logic lab=vss}
T {as wide as the input mux, for slow} 1620 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3120 0 0 {name=MP_ref_mid l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3090 0 1 {name=l373 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1900 3120 0 0 {name=l374 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1940 3150 0 1 {name=l375 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 3120 0 1 {name=l376 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3120 0 0 {name=MN_ref_lp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3090 0 1 {name=l377 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2220 3120 0 0 {name=l378 sig_type=std_logic lab=calb}
C {lab_pin.sym} 2260 3150 0 1 {name=l379 sig_type=std_logic lab=vlp}
C {lab_pin.sym} 2260 3120 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MP_ref_lp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l381 sig_type=std_logic lab=vlp}
C {lab_pin.sym} -20 3380 0 0 {name=l382 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 3410 0 1 {name=l383 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 3380 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {capa.sym} 320 3380 0 0 {name=Cw_vcm m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 3350 0 1 {name=l385 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 3410 0 1 {name=l386 sig_type=std_logic lab=vss}
