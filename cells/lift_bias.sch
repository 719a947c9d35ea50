v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ib_dac}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ib_q1}
C {opin.sym} -400 -250 0 0 {name=p6 lab=ib_q2}
C {opin.sym} -400 -220 0 0 {name=p7 lab=ib_out}
C {opin.sym} -400 -190 0 0 {name=p8 lab=ib_in}
C {opin.sym} -400 -160 0 0 {name=p9 lab=ib_cmp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_ref1t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s_ref1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {stacked unit 1.25 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN_ref1b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=s_ref1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {w/l 1/8 under 4: flat to 0.3 V} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN_ref2t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=s_ref2}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN_ref2b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=s_ref2}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN_ref3t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=s_ref3}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_ref3b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=s_ref3}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MN_ref4t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1940 30 0 1 {name=l27 sig_type=std_logic lab=s_ref4}
C {lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MN_ref4b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=s_ref4}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN_mir1t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=pref}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=s_mir1}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half of iref} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MN_mir1b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l37 sig_type=std_logic lab=s_mir1}
C {lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 340 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {w/l 1/8 under 4: flat to 0.3 V} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MN_mir2t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l41 sig_type=std_logic lab=pref}
C {lab_pin.sym} 620 260 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 290 0 1 {name=l43 sig_type=std_logic lab=s_mir2}
C {lab_pin.sym} 660 260 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MN_mir2b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l45 sig_type=std_logic lab=s_mir2}
C {lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MP_ref1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l50 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1300 290 0 1 {name=l51 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1300 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {unit 1.25 uA, vov 0.17} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MP_ref2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l54 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1620 290 0 1 {name=l55 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1620 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MP_ib_q11 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l74 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 550 0 1 {name=l75 sig_type=std_logic lab=ib_q1}
C {lab_pin.sym} 660 520 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 units} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MP_ib_q12 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l78 sig_type=std_logic lab=pref}
C {lab_pin.sym} 980 550 0 1 {name=l79 sig_type=std_logic lab=ib_q1}
C {lab_pin.sym} 980 520 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MP_ib_q21 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l82 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1300 550 0 1 {name=l83 sig_type=std_logic lab=ib_q2}
C {lab_pin.sym} 1300 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {2 units} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MP_ib_q22 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l86 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1620 550 0 1 {name=l87 sig_type=std_logic lab=ib_q2}
C {lab_pin.sym} 1620 520 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=MP_ib_out1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 520 0 0 {name=l90 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1940 550 0 1 {name=l91 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 1940 520 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {2 units} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=MP_ib_out2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 520 0 0 {name=l94 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2260 550 0 1 {name=l95 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 2260 520 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP_ib_in1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 810 0 1 {name=l99 sig_type=std_logic lab=ib_in}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {2 units} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MP_ib_in2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l102 sig_type=std_logic lab=pref}
C {lab_pin.sym} 340 810 0 1 {name=l103 sig_type=std_logic lab=ib_in}
C {lab_pin.sym} 340 780 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MP_ib_cmp1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l106 sig_type=std_logic lab=pref}
C {lab_pin.sym} 660 810 0 1 {name=l107 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 660 780 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {2 units} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=MP_ib_cmp2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 780 0 0 {name=l110 sig_type=std_logic lab=pref}
C {lab_pin.sym} 980 810 0 1 {name=l111 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 980 780 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {capa.sym} 1280 780 0 0 {name=Cw_iref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 750 0 1 {name=l113 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 810 0 1 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 1600 780 0 0 {name=Cw_pref m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 750 0 1 {name=l115 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1600 810 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN_dac1t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=ld1 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} -20 1040 0 0 {name=ld2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1070 0 1 {name=ld3 sig_type=std_logic lab=s_dac1}
C {lab_pin.sym} 20 1040 0 1 {name=ld4 sig_type=std_logic lab=vss}
T {3 units sink the dac reference, 3.75 uA} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=MN_dac1b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=ld5 sig_type=std_logic lab=s_dac1}
C {lab_pin.sym} 300 1040 0 0 {name=ld6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 340 1070 0 1 {name=ld7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1040 0 1 {name=ld8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=MN_dac2t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=ld9 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 620 1040 0 0 {name=ld10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 1070 0 1 {name=ld11 sig_type=std_logic lab=s_dac2}
C {lab_pin.sym} 660 1040 0 1 {name=ld12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MN_dac2b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=ld13 sig_type=std_logic lab=s_dac2}
C {lab_pin.sym} 940 1040 0 0 {name=ld14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 1070 0 1 {name=ld15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1040 0 1 {name=ld16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=MN_dac3t l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=ld17 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1260 1040 0 0 {name=ld18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1300 1070 0 1 {name=ld19 sig_type=std_logic lab=s_dac3}
C {lab_pin.sym} 1300 1040 0 1 {name=ld20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MN_dac3b l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=ld21 sig_type=std_logic lab=s_dac3}
C {lab_pin.sym} 1580 1040 0 0 {name=ld22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 1070 0 1 {name=ld23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=ld24 sig_type=std_logic lab=vss}
