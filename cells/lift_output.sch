v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=v2}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vfb}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {l=8u: 1.25 uA unit} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mbias1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mpref w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=prep}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {feeds the replica mirror} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mprep0 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=prep}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=prep}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {6 to 17 as in lift_input: I_rep 3.8 uA} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mprep1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mprep2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mprep3 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mprep4 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mprep5 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=prep}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=Mrep0 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l37 sig_type=std_logic lab=nd}
C {lab_pin.sym} 280 260 0 0 {name=l38 sig_type=std_logic lab=prep}
C {lab_pin.sym} 320 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {l=4u: copies of lift_input} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=Mrep1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 580 260 0 0 {name=l42 sig_type=std_logic lab=prep}
C {lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=Mrep2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l45 sig_type=std_logic lab=nd}
C {lab_pin.sym} 880 260 0 0 {name=l46 sig_type=std_logic lab=prep}
C {lab_pin.sym} 920 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=Mrep3 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l49 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1180 260 0 0 {name=l50 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1220 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=Mrep4 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l53 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 260 0 0 {name=l54 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1520 230 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=Mrep5 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l57 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1780 260 0 0 {name=l58 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1820 230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=Mrep6 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l61 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2080 260 0 0 {name=l62 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2120 230 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mrep7 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l65 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 490 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=Mrep8 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l69 sig_type=std_logic lab=nd}
C {lab_pin.sym} 280 520 0 0 {name=l70 sig_type=std_logic lab=prep}
C {lab_pin.sym} 320 490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=Mrep9 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l73 sig_type=std_logic lab=nd}
C {lab_pin.sym} 580 520 0 0 {name=l74 sig_type=std_logic lab=prep}
C {lab_pin.sym} 620 490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=Mrep10 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 550 0 1 {name=l77 sig_type=std_logic lab=nd}
C {lab_pin.sym} 880 520 0 0 {name=l78 sig_type=std_logic lab=prep}
C {lab_pin.sym} 920 490 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=Mrep11 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l81 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1180 520 0 0 {name=l82 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1220 490 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=Mrep12 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l85 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1480 520 0 0 {name=l86 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1520 490 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 520 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=Mrep13 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l89 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1780 520 0 0 {name=l90 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1820 490 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=Mrep14 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l93 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2080 520 0 0 {name=l94 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2120 490 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mrep15 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l97 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=prep}
C {lab_pin.sym} 20 750 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=Mrep16 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l101 sig_type=std_logic lab=nd}
C {lab_pin.sym} 280 780 0 0 {name=l102 sig_type=std_logic lab=prep}
C {lab_pin.sym} 320 750 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 780 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=Mrep w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l105 sig_type=std_logic lab=nd}
C {lab_pin.sym} 580 780 0 0 {name=l106 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 620 810 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l108 sig_type=std_logic lab=vss}
T {unit state device} 560 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=Mfol w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 780 0 0 {name=l110 sig_type=std_logic lab=nd}
C {lab_pin.sym} 920 810 0 1 {name=l111 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 920 780 0 1 {name=l112 sig_type=std_logic lab=vss}
T {weak inversion: nd above vrep} 860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=Mfolsink w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l113 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1180 780 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 810 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l116 sig_type=std_logic lab=vss}
T {follower current} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 780 0 0 {name=Cnd model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l117 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1500 810 0 1 {name=l118 sig_type=std_logic lab=vss}
T {dominant pole of the replica loop} 1460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=Ma1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l119 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1780 780 0 0 {name=l120 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1820 810 0 1 {name=l121 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1820 780 0 1 {name=l122 sig_type=std_logic lab=vss}
T {w=16u: low vgs at the v2 trough} 1760 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Ma2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l123 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2080 780 0 0 {name=l124 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2120 810 0 1 {name=l125 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2120 780 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mb1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l127 sig_type=std_logic lab=nl}
C {lab_pin.sym} -20 1040 0 0 {name=l128 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 1070 0 1 {name=l129 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 1040 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=Mb2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l131 sig_type=std_logic lab=nr}
C {lab_pin.sym} 280 1040 0 0 {name=l132 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 320 1070 0 1 {name=l133 sig_type=std_logic lab=tb}
C {lab_pin.sym} 320 1040 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=Mta w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l135 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 1040 0 0 {name=l136 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1070 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l138 sig_type=std_logic lab=vss}
T {1.25 uA tails} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=Mtb w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l139 sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 1040 0 0 {name=l140 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1070 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=Ml1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l143 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1180 1040 0 0 {name=l144 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1220 1010 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1040 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {mirror load, density of the gain stage} 1160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=Ml2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l147 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1480 1040 0 0 {name=l148 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1520 1010 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1040 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=Mo0 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l151 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1780 1040 0 0 {name=l152 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1820 1010 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {12 x 1.25 uA} 1760 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=Mo1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l155 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2080 1040 0 0 {name=l156 sig_type=std_logic lab=nl}
C {lab_pin.sym} 2120 1010 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1040 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mo2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l159 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1300 0 0 {name=l160 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 1270 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=Mo3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l163 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 1300 0 0 {name=l164 sig_type=std_logic lab=nl}
C {lab_pin.sym} 320 1270 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1300 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Mo4 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l167 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 1300 0 0 {name=l168 sig_type=std_logic lab=nl}
C {lab_pin.sym} 620 1270 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1300 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=Mo5 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l171 sig_type=std_logic lab=vout}
C {lab_pin.sym} 880 1300 0 0 {name=l172 sig_type=std_logic lab=nl}
C {lab_pin.sym} 920 1270 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1300 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=Mo6 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l175 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1180 1300 0 0 {name=l176 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1220 1270 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=Mo7 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l179 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1480 1300 0 0 {name=l180 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1520 1270 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1300 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=Mo8 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l183 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1780 1300 0 0 {name=l184 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1820 1270 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=Mo9 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l187 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2080 1300 0 0 {name=l188 sig_type=std_logic lab=nl}
C {lab_pin.sym} 2120 1270 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1300 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Mo10 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l191 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1560 0 0 {name=l192 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 1530 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=Mo11 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 1 {name=l195 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 1560 0 0 {name=l196 sig_type=std_logic lab=nl}
C {lab_pin.sym} 320 1530 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1560 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=Mos0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l199 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 1560 0 0 {name=l200 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1590 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1560 0 1 {name=l202 sig_type=std_logic lab=vss}
T {sink of the gain stage} 560 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=Mos1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l203 sig_type=std_logic lab=vout}
C {lab_pin.sym} 880 1560 0 0 {name=l204 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1590 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=Mos2 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l207 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1180 1560 0 0 {name=l208 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1590 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1560 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=Mos3 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l211 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1480 1560 0 0 {name=l212 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1590 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1560 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=Mos4 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l215 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1780 1560 0 0 {name=l216 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 1590 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1560 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=Mos5 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l219 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2080 1560 0 0 {name=l220 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 1590 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=Mos6 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l223 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 1820 0 0 {name=l224 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1850 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=Mos7 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l227 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 1820 0 0 {name=l228 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1850 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1820 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=Mos8 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l231 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 1820 0 0 {name=l232 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1850 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1820 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=Mos9 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l235 sig_type=std_logic lab=vout}
C {lab_pin.sym} 880 1820 0 0 {name=l236 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1850 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=Mos10 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l239 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1180 1820 0 0 {name=l240 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1850 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1820 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=Mos11 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 1 {name=l243 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1480 1820 0 0 {name=l244 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1850 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1820 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1820 0 0 {name=Rz w=0.5e-6 l=10e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1790 0 1 {name=l247 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1800 1850 0 1 {name=l248 sig_type=std_logic lab=cz}
T {nulling zero} 1760 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1820 0 0 {name=Cc model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l249 sig_type=std_logic lab=cz}
C {lab_pin.sym} 2100 1850 0 1 {name=l250 sig_type=std_logic lab=nl}
T {miller compensation} 2060 1870 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=Cw_nl m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2050 0 1 {name=l251 sig_type=std_logic lab=nl}
C {lab_pin.sym} 0 2110 0 1 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 300 2080 0 0 {name=Cw_vrep m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2050 0 1 {name=l253 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 300 2110 0 1 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 600 2080 0 0 {name=Cw_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2050 0 1 {name=l255 sig_type=std_logic lab=nd}
C {lab_pin.sym} 600 2110 0 1 {name=l256 sig_type=std_logic lab=vss}
