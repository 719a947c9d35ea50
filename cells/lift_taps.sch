v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=cal}
C {opin.sym} -400 -310 0 0 {name=p4 lab=tap_hi}
C {opin.sym} -400 -280 0 0 {name=p5 lab=tap_mid}
C {opin.sym} -400 -250 0 0 {name=p6 lab=tap_lo}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vmid}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R_tap1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=n1}
T {12 equal units of 10k} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R_tap2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R_tap3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R_tap4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l7 sig_type=std_logic lab=n3}
C {lab_pin.sym} 960 30 0 1 {name=l8 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R_tap5 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1280 30 0 1 {name=l10 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R_tap6 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l11 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 1600 30 0 1 {name=l12 sig_type=std_logic lab=tap_mid}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R_tap7 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l13 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 1920 30 0 1 {name=l14 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R_tap8 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l15 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 2240 30 0 1 {name=l16 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R_tap9 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=n8}
C {lab_pin.sym} 0 290 0 1 {name=l18 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R_tap10 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 1 {name=l19 sig_type=std_logic lab=n9}
C {lab_pin.sym} 320 290 0 1 {name=l20 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R_tap11 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 1 {name=l21 sig_type=std_logic lab=n10}
C {lab_pin.sym} 640 290 0 1 {name=l22 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R_tap12 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 1 {name=l23 sig_type=std_logic lab=n11}
C {lab_pin.sym} 960 290 0 1 {name=l24 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MN_foot l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l25 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1260 260 0 0 {name=l26 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1300 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {low ron against 120k} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C_tap_hi model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 1 {name=l29 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 1600 290 0 1 {name=l30 sig_type=std_logic lab=vss}
T {1 pF bypass} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 260 0 0 {name=C_tap_mid model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 230 0 1 {name=l31 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 1920 290 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 260 0 0 {name=C_tap_lo model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 230 0 1 {name=l33 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 2240 290 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R_mid1 w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 550 0 1 {name=l36 sig_type=std_logic lab=vmid}
T {207k: under 6 uA at fast} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 520 0 0 {name=R_mid2 w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 320 490 0 1 {name=l37 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 320 550 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=C_vmid model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 640 550 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 pF bypass} 680 560 0 0 0.2 0.2 {}
C {capa.sym} 960 520 0 0 {name=Cw_tap_hi m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 490 0 1 {name=l41 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 960 550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 1280 520 0 0 {name=Cw_tap_mid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 490 0 1 {name=l43 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 1280 550 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 1600 520 0 0 {name=Cw_tap_lo m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 490 0 1 {name=l45 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1600 550 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 1920 520 0 0 {name=Cw_vmid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 490 0 1 {name=l47 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1920 550 0 1 {name=l48 sig_type=std_logic lab=vss}
