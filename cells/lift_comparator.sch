v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=inm}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=en}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=ibias}
C {opin.sym} -300 -190 0 0 {name=p8 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum: logic} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 430 0 1 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum: logic} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 430 0 1 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {opens the bias path: pin floats up when off} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 400 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 920 430 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {holds the tail off} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror unit: 2.5 ua} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M6 l=2u w=4u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 400 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail: 24 units, 60 ua for a fast preamplifier} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M8 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2080 400 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 430 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wl=24: 1.1 mv pair sigma} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M9 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=am}
C {lab_pin.sym} -20 700 0 0 {name=l34 sig_type=std_logic lab=inm}
C {lab_pin.sym} 20 730 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 700 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wl=24: 1.1 mv pair sigma} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 700 0 0 {name=R1 w=2e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 730 0 1 {name=l38 sig_type=std_logic lab=ap}
T {14k: 0.4 ns with the latch input} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 700 0 0 {name=R2 w=2e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 730 0 1 {name=l40 sig_type=std_logic lab=am}
T {14k: 0.4 ns with the latch input} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l41 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} 880 700 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 730 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {slow tail edge: less kickback} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l45 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1180 700 0 0 {name=l46 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1220 730 0 1 {name=l47 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} 1220 700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {w=2u: offset against kickback} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l49 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1480 700 0 0 {name=l50 sig_type=std_logic lab=am}
C {lab_pin.sym} 1520 730 0 1 {name=l51 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} 1520 700 0 1 {name=l52 sig_type=std_logic lab=vss}
T {w=2u: offset against kickback} 1540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M13 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l53 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1780 700 0 0 {name=l54 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1820 730 0 1 {name=l55 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1820 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {l=0.26u: latch offset} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=M14 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l57 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2080 700 0 0 {name=l58 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2120 730 0 1 {name=l59 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2120 700 0 1 {name=l60 sig_type=std_logic lab=vss}
T {l=0.26u: latch offset} 2140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M15 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=xm}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {l=0.26u: latch offset} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M16 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 1030 0 1 {name=l67 sig_type=std_logic lab=xm}
C {lab_pin.sym} 320 1000 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {l=0.26u: latch offset} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 1030 0 1 {name=l71 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 1000 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {reset} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 1030 0 1 {name=l75 sig_type=std_logic lab=xm}
C {lab_pin.sym} 920 1000 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {reset} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 1030 0 1 {name=l79 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1220 1000 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {reset} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l82 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 1030 0 1 {name=l83 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1520 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {reset} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l85 sig_type=std_logic lab=set}
C {lab_pin.sym} 1780 1000 0 0 {name=l86 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1820 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {minimum: logic} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l90 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2120 1030 0 1 {name=l91 sig_type=std_logic lab=set}
C {lab_pin.sym} 2120 1000 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {minimum: logic} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l93 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 1300 0 0 {name=l94 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 1330 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum: logic} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1300 0 0 {name=l98 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 1330 0 1 {name=l99 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 1300 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {minimum: logic} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l102 sig_type=std_logic lab=reset}
C {lab_pin.sym} 620 1330 0 1 {name=l103 sig_type=std_logic lab=np}
C {lab_pin.sym} 620 1300 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {w=2u: series pmos} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l105 sig_type=std_logic lab=np}
C {lab_pin.sym} 880 1300 0 0 {name=l106 sig_type=std_logic lab=outm}
C {lab_pin.sym} 920 1330 0 1 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 1300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {w=2u: series pmos} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 1300 0 0 {name=l110 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1220 1330 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum: logic} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 1300 0 0 {name=l114 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1520 1330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {minimum: logic} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1300 0 0 {name=l118 sig_type=std_logic lab=set}
C {lab_pin.sym} 1820 1330 0 1 {name=l119 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1820 1300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {w=2u: series pmos} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l121 sig_type=std_logic lab=nm}
C {lab_pin.sym} 2080 1300 0 0 {name=l122 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 1330 0 1 {name=l123 sig_type=std_logic lab=outm}
C {lab_pin.sym} 2120 1300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {w=2u: series pmos} 2140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l125 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 1600 0 0 {name=l126 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum: logic} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l129 sig_type=std_logic lab=outm}
C {lab_pin.sym} 280 1600 0 0 {name=l130 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {minimum: logic} 340 1640 0 0 0.2 0.2 {}
C {capa.sym} 600 1600 0 0 {name=Cw_ap m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1570 0 1 {name=l133 sig_type=std_logic lab=ap}
C {lab_pin.sym} 600 1630 0 1 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 900 1600 0 0 {name=Cw_am m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1570 0 1 {name=l135 sig_type=std_logic lab=am}
C {lab_pin.sym} 900 1630 0 1 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1600 0 0 {name=Cw_tail m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1570 0 1 {name=l137 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 1630 0 1 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1600 0 0 {name=Cw_nb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1570 0 1 {name=l139 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1500 1630 0 1 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1600 0 0 {name=Cw_dp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1570 0 1 {name=l141 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1800 1630 0 1 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1600 0 0 {name=Cw_dm m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1570 0 1 {name=l143 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2100 1630 0 1 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 0 1900 0 0 {name=Cw_xp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1870 0 1 {name=l145 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 1930 0 1 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 300 1900 0 0 {name=Cw_xm m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1870 0 1 {name=l147 sig_type=std_logic lab=xm}
C {lab_pin.sym} 300 1930 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 600 1900 0 0 {name=Cw_sa_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1870 0 1 {name=l149 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} 600 1930 0 1 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 900 1900 0 0 {name=Cw_set m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1870 0 1 {name=l151 sig_type=std_logic lab=set}
C {lab_pin.sym} 900 1930 0 1 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1900 0 0 {name=Cw_reset m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1870 0 1 {name=l153 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1200 1930 0 1 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1900 0 0 {name=Cw_outp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1870 0 1 {name=l155 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 1930 0 1 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1900 0 0 {name=Cw_outm m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1870 0 1 {name=l157 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1800 1930 0 1 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1900 0 0 {name=Cw_en_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1870 0 1 {name=l159 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2100 1930 0 1 {name=l160 sig_type=std_logic lab=vss}
