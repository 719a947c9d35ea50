v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ix}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vp}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vn}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -220 0 0 {name=p7 lab=iout}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {0.625 uA unit at the tails density} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mbias1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mpb w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.625 uA into the pmos diode} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mpbd w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pmos bias diode} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mcpb w=0.5u l=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {wide-swing diode: cascode VSG plus the mirror vdsat} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mcpn w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {0.625 uA} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mcnb w=0.5u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wide-swing diode: cascode VGS plus the mirror vdsat} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=Mcnp w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l33 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 280 260 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {0.625 uA} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=Mx w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l37 sig_type=std_logic lab=ix}
C {lab_pin.sym} 580 260 0 0 {name=l38 sig_type=std_logic lab=vx}
C {lab_pin.sym} 620 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {l=4u: square-law unit} 560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=Mfx w=16u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l41 sig_type=std_logic lab=vx}
C {lab_pin.sym} 880 260 0 0 {name=l42 sig_type=std_logic lab=vx}
C {lab_pin.sym} 920 290 0 1 {name=l43 sig_type=std_logic lab=ix}
C {lab_pin.sym} 920 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {weak inversion: vgs below vt of mx} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=Mfxp0 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l45 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1180 260 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {current through mfx} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=Mfrp0 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l49 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1480 260 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {same copy for the return} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=Mfrd w=4u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 260 0 1 {name=l56 sig_type=std_logic lab=vss}
T {low density: return stays saturated at low ix} 1760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=Mfxn w=4u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l57 sig_type=std_logic lab=ix}
C {lab_pin.sym} 2080 260 0 0 {name=l58 sig_type=std_logic lab=vfr}
C {lab_pin.sym} 2120 290 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {returns the mfx current} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Cfx model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l61 sig_type=std_logic lab=ix}
C {lab_pin.sym} 0 550 0 1 {name=l62 sig_type=std_logic lab=vss}
T {dominant pole of the x loop} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=Ma1_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l63 sig_type=std_logic lab=d1_pm}
C {lab_pin.sym} 280 520 0 0 {name=l64 sig_type=std_logic lab=vx}
C {lab_pin.sym} 320 550 0 1 {name=l65 sig_type=std_logic lab=s1_pm}
C {lab_pin.sym} 320 520 0 1 {name=l66 sig_type=std_logic lab=vss}
T {w=4u: low gate load on the output} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=Ma2_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l68 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 620 550 0 1 {name=l69 sig_type=std_logic lab=s2_pm}
C {lab_pin.sym} 620 520 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=Ma3_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l71 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 880 520 0 0 {name=l72 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 920 550 0 1 {name=l73 sig_type=std_logic lab=s3_pm}
C {lab_pin.sym} 920 520 0 1 {name=l74 sig_type=std_logic lab=vss}
T {diode: no follower above vdd at slow} 860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=Ma4_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l76 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 550 0 1 {name=l77 sig_type=std_logic lab=s4_pm}
C {lab_pin.sym} 1220 520 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=Rd1_pm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l79 sig_type=std_logic lab=s1_pm}
C {lab_pin.sym} 1500 550 0 1 {name=l80 sig_type=std_logic lab=s2_pm}
T {240k: pair range past 0.3 V} 1460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 520 0 0 {name=Rd2_pm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l81 sig_type=std_logic lab=s3_pm}
C {lab_pin.sym} 1800 550 0 1 {name=l82 sig_type=std_logic lab=s4_pm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=Mt1_pm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l83 sig_type=std_logic lab=s1_pm}
C {lab_pin.sym} 2080 520 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 550 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l86 sig_type=std_logic lab=vss}
T {w=2u: lower vdsat under the tone, tails matched} 2060 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mt2_pm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l87 sig_type=std_logic lab=s2_pm}
C {lab_pin.sym} -20 780 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 810 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=Mt3_pm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l91 sig_type=std_logic lab=s3_pm}
C {lab_pin.sym} 280 780 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 810 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=Mt4_pm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l95 sig_type=std_logic lab=s4_pm}
C {lab_pin.sym} 580 780 0 0 {name=l96 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 810 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=Mm1_pm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l99 sig_type=std_logic lab=d1_pm}
C {lab_pin.sym} 880 780 0 0 {name=l100 sig_type=std_logic lab=d1_pm}
C {lab_pin.sym} 920 750 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 780 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {l=4u: ratio sets the light device} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=Mm3_pm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l103 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 1180 780 0 0 {name=l104 sig_type=std_logic lab=d1_pm}
C {lab_pin.sym} 1220 750 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=Ma1_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l107 sig_type=std_logic lab=d1_pr}
C {lab_pin.sym} 1480 780 0 0 {name=l108 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520 810 0 1 {name=l109 sig_type=std_logic lab=s1_pr}
C {lab_pin.sym} 1520 780 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=Ma2_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 780 0 0 {name=l112 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1820 810 0 1 {name=l113 sig_type=std_logic lab=s2_pr}
C {lab_pin.sym} 1820 780 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Ma3_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l115 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2080 780 0 0 {name=l116 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2120 810 0 1 {name=l117 sig_type=std_logic lab=s3_pr}
C {lab_pin.sym} 2120 780 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Ma4_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l120 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1070 0 1 {name=l121 sig_type=std_logic lab=s4_pr}
C {lab_pin.sym} 20 1040 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 300 1040 0 0 {name=Rd1_pr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 1 {name=l123 sig_type=std_logic lab=s1_pr}
C {lab_pin.sym} 300 1070 0 1 {name=l124 sig_type=std_logic lab=s2_pr}
C {sg13g2_pr/rhigh.sym} 600 1040 0 0 {name=Rd2_pr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 1 {name=l125 sig_type=std_logic lab=s3_pr}
C {lab_pin.sym} 600 1070 0 1 {name=l126 sig_type=std_logic lab=s4_pr}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=Mt1_pr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l127 sig_type=std_logic lab=s1_pr}
C {lab_pin.sym} 880 1040 0 0 {name=l128 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1070 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=Mt2_pr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l131 sig_type=std_logic lab=s2_pr}
C {lab_pin.sym} 1180 1040 0 0 {name=l132 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1070 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=Mt3_pr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l135 sig_type=std_logic lab=s3_pr}
C {lab_pin.sym} 1480 1040 0 0 {name=l136 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1070 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1040 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=Mt4_pr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l139 sig_type=std_logic lab=s4_pr}
C {lab_pin.sym} 1780 1040 0 0 {name=l140 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 1070 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1040 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=Mm1_pr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l143 sig_type=std_logic lab=d1_pr}
C {lab_pin.sym} 2080 1040 0 0 {name=l144 sig_type=std_logic lab=d1_pr}
C {lab_pin.sym} 2120 1010 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1040 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mm3_pr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l147 sig_type=std_logic lab=yp}
C {lab_pin.sym} -20 1300 0 0 {name=l148 sig_type=std_logic lab=d1_pr}
C {lab_pin.sym} 20 1270 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=Ma1_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l151 sig_type=std_logic lab=d1_nm}
C {lab_pin.sym} 280 1300 0 0 {name=l152 sig_type=std_logic lab=vx}
C {lab_pin.sym} 320 1330 0 1 {name=l153 sig_type=std_logic lab=s1_nm}
C {lab_pin.sym} 320 1300 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=Ma2_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l156 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 620 1330 0 1 {name=l157 sig_type=std_logic lab=s2_nm}
C {lab_pin.sym} 620 1300 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=Ma3_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l159 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 880 1300 0 0 {name=l160 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 920 1330 0 1 {name=l161 sig_type=std_logic lab=s3_nm}
C {lab_pin.sym} 920 1300 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Ma4_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l164 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 1330 0 1 {name=l165 sig_type=std_logic lab=s4_nm}
C {lab_pin.sym} 1220 1300 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 1300 0 0 {name=Rd1_nm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1270 0 1 {name=l167 sig_type=std_logic lab=s1_nm}
C {lab_pin.sym} 1500 1330 0 1 {name=l168 sig_type=std_logic lab=s2_nm}
C {sg13g2_pr/rhigh.sym} 1800 1300 0 0 {name=Rd2_nm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l169 sig_type=std_logic lab=s3_nm}
C {lab_pin.sym} 1800 1330 0 1 {name=l170 sig_type=std_logic lab=s4_nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=Mt1_nm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l171 sig_type=std_logic lab=s1_nm}
C {lab_pin.sym} 2080 1300 0 0 {name=l172 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 1330 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mt2_nm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l175 sig_type=std_logic lab=s2_nm}
C {lab_pin.sym} -20 1560 0 0 {name=l176 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1590 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=Mt3_nm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l179 sig_type=std_logic lab=s3_nm}
C {lab_pin.sym} 280 1560 0 0 {name=l180 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1590 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1560 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=Mt4_nm w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l183 sig_type=std_logic lab=s4_nm}
C {lab_pin.sym} 580 1560 0 0 {name=l184 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1590 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1560 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=Mm1_nm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1590 0 1 {name=l187 sig_type=std_logic lab=d1_nm}
C {lab_pin.sym} 880 1560 0 0 {name=l188 sig_type=std_logic lab=d1_nm}
C {lab_pin.sym} 920 1530 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1560 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=Mm3_nm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l191 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 1180 1560 0 0 {name=l192 sig_type=std_logic lab=d1_nm}
C {lab_pin.sym} 1220 1530 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1560 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=Ma1_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l195 sig_type=std_logic lab=d1_nr}
C {lab_pin.sym} 1480 1560 0 0 {name=l196 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 1590 0 1 {name=l197 sig_type=std_logic lab=s1_nr}
C {lab_pin.sym} 1520 1560 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=Ma2_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1560 0 0 {name=l200 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1820 1590 0 1 {name=l201 sig_type=std_logic lab=s2_nr}
C {lab_pin.sym} 1820 1560 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=Ma3_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l203 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2080 1560 0 0 {name=l204 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2120 1590 0 1 {name=l205 sig_type=std_logic lab=s3_nr}
C {lab_pin.sym} 2120 1560 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=Ma4_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l208 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 1850 0 1 {name=l209 sig_type=std_logic lab=s4_nr}
C {lab_pin.sym} 20 1820 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 300 1820 0 0 {name=Rd1_nr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1790 0 1 {name=l211 sig_type=std_logic lab=s1_nr}
C {lab_pin.sym} 300 1850 0 1 {name=l212 sig_type=std_logic lab=s2_nr}
C {sg13g2_pr/rhigh.sym} 600 1820 0 0 {name=Rd2_nr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1790 0 1 {name=l213 sig_type=std_logic lab=s3_nr}
C {lab_pin.sym} 600 1850 0 1 {name=l214 sig_type=std_logic lab=s4_nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=Mt1_nr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l215 sig_type=std_logic lab=s1_nr}
C {lab_pin.sym} 880 1820 0 0 {name=l216 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1850 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=Mt2_nr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l219 sig_type=std_logic lab=s2_nr}
C {lab_pin.sym} 1180 1820 0 0 {name=l220 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1850 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1820 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=Mt3_nr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 1 {name=l223 sig_type=std_logic lab=s3_nr}
C {lab_pin.sym} 1480 1820 0 0 {name=l224 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1850 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1820 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=Mt4_nr w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 1 {name=l227 sig_type=std_logic lab=s4_nr}
C {lab_pin.sym} 1780 1820 0 0 {name=l228 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 1850 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1820 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=Mm1_nr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 1 {name=l231 sig_type=std_logic lab=d1_nr}
C {lab_pin.sym} 2080 1820 0 0 {name=l232 sig_type=std_logic lab=d1_nr}
C {lab_pin.sym} 2120 1790 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1820 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Mm3_nr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l235 sig_type=std_logic lab=yn}
C {lab_pin.sym} -20 2080 0 0 {name=l236 sig_type=std_logic lab=d1_nr}
C {lab_pin.sym} 20 2050 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=Mxyp0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l239 sig_type=std_logic lab=na}
C {lab_pin.sym} 280 2080 0 0 {name=l240 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 320 2110 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2080 0 1 {name=l242 sig_type=std_logic lab=vss}
T {2 units: beta_xy = 2 beta} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=Mxyp1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 1 {name=l243 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 2080 0 0 {name=l244 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 620 2110 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2080 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=Mxyn0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=l247 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 2080 0 0 {name=l248 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 920 2110 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2080 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=Mxyn1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l251 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 2080 0 0 {name=l252 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 1220 2110 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2080 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=Myp0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 1 {name=l255 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 2080 0 0 {name=l256 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1520 2110 0 1 {name=l257 sig_type=std_logic lab=myp}
C {lab_pin.sym} 1520 2080 0 1 {name=l258 sig_type=std_logic lab=vss}
T {2 units in series: beta / 2} 1460 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=Myp1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 1 {name=l259 sig_type=std_logic lab=myp}
C {lab_pin.sym} 1780 2080 0 0 {name=l260 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1820 2110 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2080 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=Myn0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l263 sig_type=std_logic lab=na}
C {lab_pin.sym} 2080 2080 0 0 {name=l264 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2120 2110 0 1 {name=l265 sig_type=std_logic lab=myn}
C {lab_pin.sym} 2120 2080 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=Myn1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l267 sig_type=std_logic lab=myn}
C {lab_pin.sym} -20 2340 0 0 {name=l268 sig_type=std_logic lab=yn}
C {lab_pin.sym} 20 2370 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=Mab w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l271 sig_type=std_logic lab=naa}
C {lab_pin.sym} 280 2340 0 0 {name=l272 sig_type=std_logic lab=na}
C {lab_pin.sym} 320 2310 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2340 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {w/l=32: low vdsat at 20 uA, same gate area} 260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2340 0 0 {name=Mac w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l275 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 2340 0 0 {name=l276 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 2310 0 1 {name=l277 sig_type=std_logic lab=naa}
C {lab_pin.sym} 620 2340 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {cascode: mirror ratio sets dc gain} 560 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=Mbb w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l279 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 880 2340 0 0 {name=l280 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 2310 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2340 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=Mbc w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l283 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 2340 0 0 {name=l284 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 2310 0 1 {name=l285 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 1220 2340 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2340 0 0 {name=Moab w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l287 sig_type=std_logic lab=noa}
C {lab_pin.sym} 1480 2340 0 0 {name=l288 sig_type=std_logic lab=na}
C {lab_pin.sym} 1520 2310 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2340 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2340 0 0 {name=Moac w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l291 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1780 2340 0 0 {name=l292 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1820 2310 0 1 {name=l293 sig_type=std_logic lab=noa}
C {lab_pin.sym} 1820 2340 0 1 {name=l294 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=Mobb w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l295 sig_type=std_logic lab=nob}
C {lab_pin.sym} 2080 2340 0 0 {name=l296 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 2310 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2340 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mobc w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l299 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 2600 0 0 {name=l300 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 2570 0 1 {name=l301 sig_type=std_logic lab=nob}
C {lab_pin.sym} 20 2600 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=Mndb w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l303 sig_type=std_logic lab=nds}
C {lab_pin.sym} 280 2600 0 0 {name=l304 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 2630 0 1 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2600 0 1 {name=l306 sig_type=std_logic lab=vss}
T {w=2u: strong inversion, so the stack fits under VGS} 260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=Mndc w=32u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l307 sig_type=std_logic lab=nd}
C {lab_pin.sym} 580 2600 0 0 {name=l308 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 2630 0 1 {name=l309 sig_type=std_logic lab=nds}
C {lab_pin.sym} 620 2600 0 1 {name=l310 sig_type=std_logic lab=vss}
T {l=1u: low vdsat above the mirror} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=Monb w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l311 sig_type=std_logic lab=nos}
C {lab_pin.sym} 880 2600 0 0 {name=l312 sig_type=std_logic lab=nd}
C {lab_pin.sym} 920 2630 0 1 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2600 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=Monc w=32u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l315 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1180 2600 0 0 {name=l316 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 2630 0 1 {name=l317 sig_type=std_logic lab=nos}
C {lab_pin.sym} 1220 2600 0 1 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2600 0 0 {name=Cw_vx m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2570 0 1 {name=l319 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1500 2630 0 1 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2600 0 0 {name=Cw_na m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2570 0 1 {name=l321 sig_type=std_logic lab=na}
C {lab_pin.sym} 1800 2630 0 1 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2600 0 0 {name=Cw_nb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2570 0 1 {name=l323 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 2630 0 1 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cw_xyp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2830 0 1 {name=l325 sig_type=std_logic lab=xyp}
C {lab_pin.sym} 0 2890 0 1 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 300 2860 0 0 {name=Cw_xyn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2830 0 1 {name=l327 sig_type=std_logic lab=xyn}
C {lab_pin.sym} 300 2890 0 1 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 600 2860 0 0 {name=Cw_yp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2830 0 1 {name=l329 sig_type=std_logic lab=yp}
C {lab_pin.sym} 600 2890 0 1 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 900 2860 0 0 {name=Cw_yn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2830 0 1 {name=l331 sig_type=std_logic lab=yn}
C {lab_pin.sym} 900 2890 0 1 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2860 0 0 {name=Cw_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2830 0 1 {name=l333 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1200 2890 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2860 0 0 {name=Ccp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2830 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2890 0 1 {name=l336 sig_type=std_logic lab=vcp}
T {holds vcp against the tone} 1460 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2860 0 0 {name=Ccn model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2830 0 1 {name=l337 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1800 2890 0 1 {name=l338 sig_type=std_logic lab=vss}
T {holds vcn against the tone} 1760 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2860 0 0 {name=Cib model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2830 0 1 {name=l339 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2100 2890 0 1 {name=l340 sig_type=std_logic lab=vss}
T {holds the tails gate against the tone} 2060 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2860 0 0 {name=Mbias2 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2830 0 1 {name=l341 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2380 2860 0 0 {name=l342 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 2890 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2860 0 1 {name=l344 sig_type=std_logic lab=vss}
T {0.625 uA unit} 2360 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2860 0 0 {name=Mbias3 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2830 0 1 {name=l345 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2680 2860 0 0 {name=l346 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 2890 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2860 0 1 {name=l348 sig_type=std_logic lab=vss}
T {0.625 uA unit} 2660 2910 0 0 0.2 0.2 {}
