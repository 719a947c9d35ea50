v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=settle}
C {opin.sym} -300 -280 0 0 {name=p5 lab=out}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=270e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 430 0 1 {name=l2 sig_type=std_logic lab=mid}
T {800k: tau 1.6u with c1} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 430 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2 pf} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=R2 w=0.5e-6 l=270e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 430 0 1 {name=l6 sig_type=std_logic lab=out}
T {800k: tau 1.6u with c2} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 430 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 pf} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 1180 400 0 0 {name=l10 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1220 430 0 1 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {l=0.5u: low leakage off} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 400 0 0 {name=l14 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1520 430 0 1 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 1520 400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {w=4u: on near mid-rail at 1.08 v} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1780 400 0 0 {name=l18 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1820 430 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {l=0.5u: low leakage off} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 400 0 0 {name=l22 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 2120 430 0 1 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2120 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {w=4u: on near mid-rail at 1.08 v} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l25 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} -20 700 0 0 {name=l26 sig_type=std_logic lab=settle}
C {lab_pin.sym} 20 730 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum: logic} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l30 sig_type=std_logic lab=settle}
C {lab_pin.sym} 320 730 0 1 {name=l31 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 320 700 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {minimum: logic} 340 740 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=Cw_mid m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 670 0 1 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 730 0 1 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 900 700 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 670 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 730 0 1 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 1200 700 0 0 {name=Cw_settle_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 670 0 1 {name=l37 sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1200 730 0 1 {name=l38 sig_type=std_logic lab=vss}
