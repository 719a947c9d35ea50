v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=cal}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=tap_hi}
C {opin.sym} -400 -280 0 0 {name=p5 lab=tap_mid}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=tap_lo}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vmid}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R_hi w=0.5u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=tap_mid}
T {39k: 100 mV at the copy of 2.6 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R_lo w=0.5u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=tap_lo}
T {39k: 100 mV at the copy of 2.6 uA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R_join w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=vmid}
T {10k: keeps tap kicks off vmid} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C_tap_hi model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l7 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 0 290 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 pF bypass} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=C_tap_mid model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l9 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 320 290 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=C_tap_lo model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l11 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 640 290 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R_mid1 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 550 0 1 {name=l14 sig_type=std_logic lab=vmid}
T {330k: under 2 uA at typ} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 520 0 0 {name=R_mid2 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 320 490 0 1 {name=l15 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 320 550 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 520 0 0 {name=C_vmid model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l17 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 640 550 0 1 {name=l18 sig_type=std_logic lab=vss}
T {2 pF bypass} 680 560 0 0 0.2 0.2 {}
C {capa.sym} 960 520 0 0 {name=Cw_tap_hi m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 490 0 1 {name=l19 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 960 550 0 1 {name=l20 sig_type=std_logic lab=vss}
C {capa.sym} 1280 520 0 0 {name=Cw_tap_mid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 490 0 1 {name=l21 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 1280 550 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 1600 520 0 0 {name=Cw_tap_lo m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 490 0 1 {name=l23 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1600 550 0 1 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 1920 520 0 0 {name=Cw_vmid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 490 0 1 {name=l25 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1920 550 0 1 {name=l26 sig_type=std_logic lab=vss}
T {stiffens vmid while cal is high, so the tone's source and sink mismatch cannot drag it} 0 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP_calb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l28 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 810 0 1 {name=l29 sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 780 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MN_calb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l31 sig_type=std_logic lab=calb}
C {lab_pin.sym} 300 780 0 0 {name=l32 sig_type=std_logic lab=cal}
C {lab_pin.sym} 340 810 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MP_head l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l36 sig_type=std_logic lab=calb}
C {lab_pin.sym} 660 810 0 1 {name=l37 sig_type=std_logic lab=nhead}
C {lab_pin.sym} 660 780 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {ron near the foot's} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=R_cal1 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 1 {name=l39 sig_type=std_logic lab=nhead}
C {lab_pin.sym} 960 810 0 1 {name=l40 sig_type=std_logic lab=vmid}
T {50k: 12 uA while cal is high} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R_cal2 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 1 {name=l41 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1280 810 0 1 {name=l42 sig_type=std_logic lab=nfoot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MN_foot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l43 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 1580 780 0 0 {name=l44 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1620 810 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l46 sig_type=std_logic lab=vss}
