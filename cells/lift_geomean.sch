v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 720 -580 0 1 {name=p1 lab=vdd}
C {iopin.sym} 160 600 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 360 0 0 {name=p3 lab=ix}
C {ipin.sym} 980 1960 0 0 {name=p4 lab=vp}
C {ipin.sym} 980 760 0 0 {name=p5 lab=vn}
C {ipin.sym} 0 -360 0 0 {name=p6 lab=ibias}
C {opin.sym} 3580 200 0 0 {name=p7 lab=iout}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mbias0 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -300 0 0 {name=Mbias1 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=Mpb w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=Mpbd w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=Mcpb w=0.5u l=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=Mcpn w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=Mx w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=Mfx w=16u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mfxp0 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 1 {name=Mfrp0 w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 1 {name=Mfrd w=4u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 460 0 0 {name=Mfxn w=4u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 390 0 0 {name=Cfx model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=Ma1_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 1 {name=Ma2_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=Ma3_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=Ma4_pm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1150 270 0 0 {name=Rd1_pm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1750 240 0 0 {name=Rd2_pm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=Mt1_pm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 380 0 0 {name=Mt2_pm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 380 0 0 {name=Mt3_pm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=Mt4_pm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mm1_pm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mm3_pm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1960 0 0 {name=Ma1_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1960 0 1 {name=Ma2_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1960 0 0 {name=Ma3_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1960 0 0 {name=Ma4_pr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1150 2070 0 0 {name=Rd1_pr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1750 2040 0 0 {name=Rd2_pr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2180 0 0 {name=Mt1_pr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2180 0 0 {name=Mt2_pr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2180 0 0 {name=Mt3_pr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2180 0 0 {name=Mt4_pr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=Mm1_pr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=Mm3_pr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1360 0 0 {name=Ma1_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1360 0 1 {name=Ma2_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1360 0 0 {name=Ma3_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1360 0 0 {name=Ma4_nm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1150 1470 0 0 {name=Rd1_nm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1750 1440 0 0 {name=Rd2_nm w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1580 0 0 {name=Mt1_nm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1580 0 0 {name=Mt2_nm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1580 0 0 {name=Mt3_nm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1580 0 0 {name=Mt4_nm w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mm1_nm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mm3_nm w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=Ma1_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 760 0 1 {name=Ma2_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=Ma3_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 760 0 0 {name=Ma4_nr w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1150 870 0 0 {name=Rd1_nr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1750 840 0 0 {name=Rd2_nr w=0.5e-6 l=88e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 0 0 {name=Mt1_nr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 980 0 0 {name=Mt2_nr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 980 0 0 {name=Mt3_nr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 980 0 0 {name=Mt4_nr w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mm1_nr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Mm3_nr w=2u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=Mxyp0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 60 0 0 {name=Mxyp1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1260 0 0 {name=Mxyn0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1260 0 0 {name=Mxyn1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1860 0 0 {name=Myp0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1980 0 0 {name=Myp1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 660 0 0 {name=Myn0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=Myn1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -500 0 1 {name=Mab w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -340 0 1 {name=Mac w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -500 0 1 {name=Mbb w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -340 0 1 {name=Mbc w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -500 0 0 {name=Moab w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -340 0 0 {name=Moac w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -500 0 0 {name=Mobb w=32u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -340 0 0 {name=Mobc w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 760 190 0 0 {name=Cw_vx m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2700 100 0 0 {name=Cw_na m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 3140 1000 0 0 {name=Cw_nb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2040 90 0 0 {name=Cw_xyp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2040 1290 0 0 {name=Cw_xyn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2040 1890 0 0 {name=Cw_yp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2040 690 0 0 {name=Cw_yn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/cap_cmim.sym} 1800 -550 0 0 {name=Ccp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -330 0 0 {name=Cib model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -300 0 0 {name=Mbias2 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=Mbias3 w=4u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -300 80 -220 {lab=vss}
N 220 -300 220 -270 {lab=vss}
N 220 -330 220 -360 {lab=ibias}
N 180 -300 170 -300 {lab=ibias}
N 170 -300 170 -360 {lab=ibias}
N 220 -270 220 -220 {lab=vss}
N 360 -300 360 -270 {lab=vss}
N 360 -330 360 -360 {lab=ibias}
N 320 -300 310 -300 {lab=ibias}
N 310 -300 310 -360 {lab=ibias}
N 360 -270 360 -220 {lab=vss}
N 500 -300 500 -270 {lab=vss}
N 500 -330 500 -360 {lab=ibias}
N 460 -300 450 -300 {lab=ibias}
N 450 -300 450 -360 {lab=ibias}
N 500 -270 500 -220 {lab=vss}
N 640 -300 640 -270 {lab=vss}
N 640 -330 640 -360 {lab=ibias}
N 600 -300 590 -300 {lab=ibias}
N 590 -300 590 -360 {lab=ibias}
N 640 -270 640 -220 {lab=vss}
N 820 -300 820 -270 {lab=vss}
N 780 -300 770 -300 {lab=ibias}
N 770 -300 770 -360 {lab=ibias}
N 0 -360 80 -360 {lab=ibias}
N 80 -360 170 -360 {lab=ibias}
N 170 -360 220 -360 {lab=ibias}
N 220 -360 310 -360 {lab=ibias}
N 310 -360 360 -360 {lab=ibias}
N 360 -360 450 -360 {lab=ibias}
N 450 -360 500 -360 {lab=ibias}
N 500 -360 590 -360 {lab=ibias}
N 590 -360 640 -360 {lab=ibias}
N 640 -360 770 -360 {lab=ibias}
N 820 -270 820 -220 {lab=vss}
N 820 -500 820 -530 {lab=vdd}
N 820 -470 820 -440 {lab=pbias}
N 820 -440 820 -410 {lab=pbias}
N 820 -410 820 -330 {lab=pbias}
N 780 -500 760 -500 {lab=pbias}
N 760 -500 760 -440 {lab=pbias}
N 760 -440 820 -440 {lab=pbias}
N 820 -530 820 -580 {lab=vdd}
N 1020 -500 1020 -530 {lab=vdd}
N 1020 -470 1020 -440 {lab=vcp}
N 1020 -440 1020 -410 {lab=vcp}
N 1020 -410 1020 -330 {lab=vcp}
N 980 -500 960 -500 {lab=vcp}
N 960 -500 960 -440 {lab=vcp}
N 960 -440 1020 -440 {lab=vcp}
N 1020 -530 1020 -580 {lab=vdd}
N 1020 -300 1020 -270 {lab=vss}
N 1020 -270 1020 -220 {lab=vss}
N 80 -220 220 -220 {lab=vss}
N 220 -220 360 -220 {lab=vss}
N 360 -220 500 -220 {lab=vss}
N 500 -220 640 -220 {lab=vss}
N 640 -220 820 -220 {lab=vss}
N 820 -220 1020 -220 {lab=vss}
N 820 -410 900 -410 {lab=pbias}
N 1020 -410 1100 -410 {lab=vcp}
N 1800 -520 1800 -460 {lab=vcp}
N 1800 -460 1740 -460 {lab=vcp}
N 320 100 320 70 {lab=vdd}
N 320 70 320 30 {lab=vdd}
N 320 130 320 160 {lab=vx}
N 320 160 320 200 {lab=vx}
N 320 200 320 230 {lab=vx}
N 280 260 260 260 {lab=vx}
N 260 200 260 260 {lab=vx}
N 260 260 260 460 {lab=vx}
N 260 200 320 200 {lab=vx}
N 320 460 320 490 {lab=vss}
N 280 460 260 460 {lab=vx}
N 320 290 320 360 {lab=ix}
N 320 360 320 430 {lab=ix}
N 320 490 320 560 {lab=vss}
N 40 360 160 360 {lab=ix}
N 160 360 320 360 {lab=ix}
N 320 360 760 360 {lab=ix}
N 160 420 160 560 {lab=vss}
N 580 100 580 70 {lab=vdd}
N 580 70 580 30 {lab=vdd}
N 200 30 320 30 {lab=vdd}
N 320 30 580 30 {lab=vdd}
N 580 460 580 490 {lab=vss}
N 580 130 580 400 {lab=vfr}
N 580 400 580 430 {lab=vfr}
N 580 490 580 560 {lab=vss}
N 760 460 760 490 {lab=vss}
N 620 460 670 460 {lab=vfr}
N 670 460 720 460 {lab=vfr}
N 670 460 670 400 {lab=vfr}
N 670 400 580 400 {lab=vfr}
N 760 430 760 360 {lab=ix}
N 760 490 760 560 {lab=vss}
N 160 560 320 560 {lab=vss}
N 320 560 580 560 {lab=vss}
N 580 560 760 560 {lab=vss}
N 320 160 760 160 {lab=vx}
N 760 160 860 160 {lab=vx}
N 860 160 980 160 {lab=vx}
N 1020 0 1020 -30 {lab=vdd}
N 1020 -30 1020 -70 {lab=vdd}
N 1020 30 1020 60 {lab=d1_pm}
N 1020 60 1020 130 {lab=d1_pm}
N 980 0 960 0 {lab=d1_pm}
N 960 0 960 60 {lab=d1_pm}
N 960 60 1020 60 {lab=d1_pm}
N 1020 60 1540 60 {lab=d1_pm}
N 1540 60 1540 0 {lab=d1_pm}
N 1540 0 1580 0 {lab=d1_pm}
N 1620 0 1620 -30 {lab=vdd}
N 1620 -30 1620 -70 {lab=vdd}
N 1620 30 1620 60 {lab=xyp}
N 1620 60 1620 110 {lab=xyp}
N 1620 110 1620 130 {lab=xyp}
N 940 -70 1020 -70 {lab=vdd}
N 1020 -70 1620 -70 {lab=vdd}
N 1020 190 1020 240 {lab=s1_pm}
N 1020 240 1020 350 {lab=s1_pm}
N 1280 130 1280 110 {lab=vdd}
N 1280 190 1280 340 {lab=s2_pm}
N 1280 340 1280 350 {lab=s2_pm}
N 1320 160 1560 160 {lab=xyp}
N 1560 160 1580 160 {lab=xyp}
N 1560 160 1560 110 {lab=xyp}
N 1560 110 1620 110 {lab=xyp}
N 1620 190 1620 210 {lab=s3_pm}
N 1620 210 1620 350 {lab=s3_pm}
N 1920 130 1920 100 {lab=vdd}
N 1920 190 1920 270 {lab=s4_pm}
N 1920 270 1920 350 {lab=s4_pm}
N 1020 240 1150 240 {lab=s1_pm}
N 1150 300 1150 340 {lab=s2_pm}
N 1150 340 1280 340 {lab=s2_pm}
N 1620 210 1750 210 {lab=s3_pm}
N 1750 270 1920 270 {lab=s4_pm}
N 1020 380 1020 410 {lab=vss}
N 980 380 970 380 {lab=ibias}
N 970 380 970 430 {lab=ibias}
N 1020 410 1020 460 {lab=vss}
N 1280 380 1280 410 {lab=vss}
N 1240 380 1230 380 {lab=ibias}
N 1230 380 1230 430 {lab=ibias}
N 1280 410 1280 460 {lab=vss}
N 1620 380 1620 410 {lab=vss}
N 1580 380 1570 380 {lab=ibias}
N 1570 380 1570 430 {lab=ibias}
N 1620 410 1620 460 {lab=vss}
N 1920 380 1920 410 {lab=vss}
N 1880 380 1870 380 {lab=ibias}
N 1870 380 1870 430 {lab=ibias}
N 1920 410 1920 460 {lab=vss}
N 940 430 970 430 {lab=ibias}
N 970 430 1230 430 {lab=ibias}
N 1230 430 1570 430 {lab=ibias}
N 1570 430 1870 430 {lab=ibias}
N 1620 60 2040 60 {lab=xyp}
N 2040 60 2260 60 {lab=xyp}
N 2260 60 2280 60 {lab=xyp}
N 2320 60 2320 90 {lab=vss}
N 2500 60 2500 90 {lab=vss}
N 2260 60 2260 130 {lab=xyp}
N 2260 130 2440 130 {lab=xyp}
N 2440 130 2440 60 {lab=xyp}
N 2440 60 2460 60 {lab=xyp}
N 2500 30 2500 -10 {lab=na}
N 2320 90 2320 460 {lab=vss}
N 2500 90 2500 460 {lab=vss}
N 2320 30 2320 -10 {lab=na}
N 2320 -10 2500 -10 {lab=na}
N 2500 -10 2620 -10 {lab=na}
N 940 460 1020 460 {lab=vss}
N 1020 460 1280 460 {lab=vss}
N 1280 460 1620 460 {lab=vss}
N 1620 460 1920 460 {lab=vss}
N 1920 460 2320 460 {lab=vss}
N 2320 460 2500 460 {lab=vss}
N 1020 600 1020 570 {lab=vdd}
N 1020 570 1020 530 {lab=vdd}
N 1020 630 1020 660 {lab=d1_nr}
N 1020 660 1020 730 {lab=d1_nr}
N 980 600 960 600 {lab=d1_nr}
N 960 600 960 660 {lab=d1_nr}
N 960 660 1020 660 {lab=d1_nr}
N 1020 660 1540 660 {lab=d1_nr}
N 1540 660 1540 600 {lab=d1_nr}
N 1540 600 1580 600 {lab=d1_nr}
N 1620 600 1620 570 {lab=vdd}
N 1620 570 1620 530 {lab=vdd}
N 1620 630 1620 660 {lab=yn}
N 1620 660 1620 710 {lab=yn}
N 1620 710 1620 730 {lab=yn}
N 940 530 1020 530 {lab=vdd}
N 1020 530 1620 530 {lab=vdd}
N 1020 790 1020 840 {lab=s1_nr}
N 1020 840 1020 950 {lab=s1_nr}
N 1280 730 1280 710 {lab=vdd}
N 1280 790 1280 940 {lab=s2_nr}
N 1280 940 1280 950 {lab=s2_nr}
N 1320 760 1560 760 {lab=yn}
N 1560 760 1580 760 {lab=yn}
N 1560 760 1560 710 {lab=yn}
N 1560 710 1620 710 {lab=yn}
N 1620 790 1620 810 {lab=s3_nr}
N 1620 810 1620 950 {lab=s3_nr}
N 1920 730 1920 700 {lab=vdd}
N 1920 790 1920 870 {lab=s4_nr}
N 1920 870 1920 950 {lab=s4_nr}
N 1020 840 1150 840 {lab=s1_nr}
N 1150 900 1150 940 {lab=s2_nr}
N 1150 940 1280 940 {lab=s2_nr}
N 1620 810 1750 810 {lab=s3_nr}
N 1750 870 1920 870 {lab=s4_nr}
N 1020 980 1020 1010 {lab=vss}
N 980 980 970 980 {lab=ibias}
N 970 980 970 1030 {lab=ibias}
N 1020 1010 1020 1060 {lab=vss}
N 1280 980 1280 1010 {lab=vss}
N 1240 980 1230 980 {lab=ibias}
N 1230 980 1230 1030 {lab=ibias}
N 1280 1010 1280 1060 {lab=vss}
N 1620 980 1620 1010 {lab=vss}
N 1580 980 1570 980 {lab=ibias}
N 1570 980 1570 1030 {lab=ibias}
N 1620 1010 1620 1060 {lab=vss}
N 1920 980 1920 1010 {lab=vss}
N 1880 980 1870 980 {lab=ibias}
N 1870 980 1870 1030 {lab=ibias}
N 1920 1010 1920 1060 {lab=vss}
N 940 1030 970 1030 {lab=ibias}
N 970 1030 1230 1030 {lab=ibias}
N 1230 1030 1570 1030 {lab=ibias}
N 1570 1030 1870 1030 {lab=ibias}
N 1620 660 2040 660 {lab=yn}
N 2040 660 2260 660 {lab=yn}
N 2260 660 2280 660 {lab=yn}
N 2320 780 2320 810 {lab=vss}
N 2260 660 2260 780 {lab=yn}
N 2260 780 2280 780 {lab=yn}
N 2320 690 2320 750 {lab=myn}
N 2320 810 2320 1060 {lab=vss}
N 2320 630 2320 590 {lab=na}
N 2320 590 2620 590 {lab=na}
N 940 1060 1020 1060 {lab=vss}
N 1020 1060 1280 1060 {lab=vss}
N 1280 1060 1620 1060 {lab=vss}
N 1620 1060 1920 1060 {lab=vss}
N 1920 1060 2320 1060 {lab=vss}
N 1020 1200 1020 1170 {lab=vdd}
N 1020 1170 1020 1130 {lab=vdd}
N 1020 1230 1020 1260 {lab=d1_nm}
N 1020 1260 1020 1330 {lab=d1_nm}
N 980 1200 960 1200 {lab=d1_nm}
N 960 1200 960 1260 {lab=d1_nm}
N 960 1260 1020 1260 {lab=d1_nm}
N 1020 1260 1540 1260 {lab=d1_nm}
N 1540 1260 1540 1200 {lab=d1_nm}
N 1540 1200 1580 1200 {lab=d1_nm}
N 1620 1200 1620 1170 {lab=vdd}
N 1620 1170 1620 1130 {lab=vdd}
N 1620 1230 1620 1260 {lab=xyn}
N 1620 1260 1620 1310 {lab=xyn}
N 1620 1310 1620 1330 {lab=xyn}
N 940 1130 1020 1130 {lab=vdd}
N 1020 1130 1620 1130 {lab=vdd}
N 860 160 860 1360 {lab=vx}
N 860 1360 980 1360 {lab=vx}
N 1020 1390 1020 1440 {lab=s1_nm}
N 1020 1440 1020 1550 {lab=s1_nm}
N 1280 1330 1280 1310 {lab=vdd}
N 1280 1390 1280 1540 {lab=s2_nm}
N 1280 1540 1280 1550 {lab=s2_nm}
N 1320 1360 1560 1360 {lab=xyn}
N 1560 1360 1580 1360 {lab=xyn}
N 1560 1360 1560 1310 {lab=xyn}
N 1560 1310 1620 1310 {lab=xyn}
N 1620 1390 1620 1410 {lab=s3_nm}
N 1620 1410 1620 1550 {lab=s3_nm}
N 1920 1330 1920 1300 {lab=vdd}
N 1920 1390 1920 1470 {lab=s4_nm}
N 1920 1470 1920 1550 {lab=s4_nm}
N 1020 1440 1150 1440 {lab=s1_nm}
N 1150 1500 1150 1540 {lab=s2_nm}
N 1150 1540 1280 1540 {lab=s2_nm}
N 1620 1410 1750 1410 {lab=s3_nm}
N 1750 1470 1920 1470 {lab=s4_nm}
N 1020 1580 1020 1610 {lab=vss}
N 980 1580 970 1580 {lab=ibias}
N 970 1580 970 1630 {lab=ibias}
N 1020 1610 1020 1660 {lab=vss}
N 1280 1580 1280 1610 {lab=vss}
N 1240 1580 1230 1580 {lab=ibias}
N 1230 1580 1230 1630 {lab=ibias}
N 1280 1610 1280 1660 {lab=vss}
N 1620 1580 1620 1610 {lab=vss}
N 1580 1580 1570 1580 {lab=ibias}
N 1570 1580 1570 1630 {lab=ibias}
N 1620 1610 1620 1660 {lab=vss}
N 1920 1580 1920 1610 {lab=vss}
N 1880 1580 1870 1580 {lab=ibias}
N 1870 1580 1870 1630 {lab=ibias}
N 1920 1610 1920 1660 {lab=vss}
N 940 1630 970 1630 {lab=ibias}
N 970 1630 1230 1630 {lab=ibias}
N 1230 1630 1570 1630 {lab=ibias}
N 1570 1630 1870 1630 {lab=ibias}
N 1620 1260 2040 1260 {lab=xyn}
N 2040 1260 2260 1260 {lab=xyn}
N 2260 1260 2280 1260 {lab=xyn}
N 2320 1260 2320 1290 {lab=vss}
N 2500 1260 2500 1290 {lab=vss}
N 2260 1260 2260 1330 {lab=xyn}
N 2260 1330 2440 1330 {lab=xyn}
N 2440 1330 2440 1260 {lab=xyn}
N 2440 1260 2460 1260 {lab=xyn}
N 2500 1230 2500 1190 {lab=nb}
N 2320 1290 2320 1660 {lab=vss}
N 2500 1290 2500 1660 {lab=vss}
N 2320 1230 2320 1190 {lab=nb}
N 2320 1190 2500 1190 {lab=nb}
N 2500 1190 3060 1190 {lab=nb}
N 940 1660 1020 1660 {lab=vss}
N 1020 1660 1280 1660 {lab=vss}
N 1280 1660 1620 1660 {lab=vss}
N 1620 1660 1920 1660 {lab=vss}
N 1920 1660 2320 1660 {lab=vss}
N 2320 1660 2500 1660 {lab=vss}
N 1020 1800 1020 1770 {lab=vdd}
N 1020 1770 1020 1730 {lab=vdd}
N 1020 1830 1020 1860 {lab=d1_pr}
N 1020 1860 1020 1930 {lab=d1_pr}
N 980 1800 960 1800 {lab=d1_pr}
N 960 1800 960 1860 {lab=d1_pr}
N 960 1860 1020 1860 {lab=d1_pr}
N 1020 1860 1540 1860 {lab=d1_pr}
N 1540 1860 1540 1800 {lab=d1_pr}
N 1540 1800 1580 1800 {lab=d1_pr}
N 1620 1800 1620 1770 {lab=vdd}
N 1620 1770 1620 1730 {lab=vdd}
N 1620 1830 1620 1860 {lab=yp}
N 1620 1860 1620 1910 {lab=yp}
N 1620 1910 1620 1930 {lab=yp}
N 940 1730 1020 1730 {lab=vdd}
N 1020 1730 1620 1730 {lab=vdd}
N 1020 1990 1020 2040 {lab=s1_pr}
N 1020 2040 1020 2150 {lab=s1_pr}
N 1280 1930 1280 1910 {lab=vdd}
N 1280 1990 1280 2140 {lab=s2_pr}
N 1280 2140 1280 2150 {lab=s2_pr}
N 1320 1960 1560 1960 {lab=yp}
N 1560 1960 1580 1960 {lab=yp}
N 1560 1960 1560 1910 {lab=yp}
N 1560 1910 1620 1910 {lab=yp}
N 1620 1990 1620 2010 {lab=s3_pr}
N 1620 2010 1620 2150 {lab=s3_pr}
N 1920 1930 1920 1900 {lab=vdd}
N 1920 1990 1920 2070 {lab=s4_pr}
N 1920 2070 1920 2150 {lab=s4_pr}
N 1020 2040 1150 2040 {lab=s1_pr}
N 1150 2100 1150 2140 {lab=s2_pr}
N 1150 2140 1280 2140 {lab=s2_pr}
N 1620 2010 1750 2010 {lab=s3_pr}
N 1750 2070 1920 2070 {lab=s4_pr}
N 1020 2180 1020 2210 {lab=vss}
N 980 2180 970 2180 {lab=ibias}
N 970 2180 970 2230 {lab=ibias}
N 1020 2210 1020 2260 {lab=vss}
N 1280 2180 1280 2210 {lab=vss}
N 1240 2180 1230 2180 {lab=ibias}
N 1230 2180 1230 2230 {lab=ibias}
N 1280 2210 1280 2260 {lab=vss}
N 1620 2180 1620 2210 {lab=vss}
N 1580 2180 1570 2180 {lab=ibias}
N 1570 2180 1570 2230 {lab=ibias}
N 1620 2210 1620 2260 {lab=vss}
N 1920 2180 1920 2210 {lab=vss}
N 1880 2180 1870 2180 {lab=ibias}
N 1870 2180 1870 2230 {lab=ibias}
N 1920 2210 1920 2260 {lab=vss}
N 940 2230 970 2230 {lab=ibias}
N 970 2230 1230 2230 {lab=ibias}
N 1230 2230 1570 2230 {lab=ibias}
N 1570 2230 1870 2230 {lab=ibias}
N 1620 1860 2040 1860 {lab=yp}
N 2040 1860 2260 1860 {lab=yp}
N 2260 1860 2280 1860 {lab=yp}
N 2320 1980 2320 2010 {lab=vss}
N 2260 1860 2260 1980 {lab=yp}
N 2260 1980 2280 1980 {lab=yp}
N 2320 1890 2320 1950 {lab=myp}
N 2320 2010 2320 2260 {lab=vss}
N 2320 1830 2320 1790 {lab=nb}
N 2320 1790 3060 1790 {lab=nb}
N 940 2260 1020 2260 {lab=vss}
N 1020 2260 1280 2260 {lab=vss}
N 1280 2260 1620 2260 {lab=vss}
N 1620 2260 1920 2260 {lab=vss}
N 1920 2260 2320 2260 {lab=vss}
N 3060 -500 3060 -530 {lab=vdd}
N 3060 -530 3060 -580 {lab=vdd}
N 3060 -470 3060 -370 {lab=nbb}
N 3300 -500 3300 -530 {lab=vdd}
N 3300 -530 3300 -580 {lab=vdd}
N 3300 -470 3300 -370 {lab=nob}
N 3100 -500 3160 -500 {lab=nb}
N 3160 -500 3260 -500 {lab=nb}
N 3160 -500 3160 -280 {lab=nb}
N 3160 -280 3060 -280 {lab=nb}
N 3060 -310 3060 -280 {lab=nb}
N 2620 -500 2620 -530 {lab=vdd}
N 2620 -530 2620 -580 {lab=vdd}
N 2620 -470 2620 -370 {lab=naa}
N 2860 -500 2860 -530 {lab=vdd}
N 2860 -530 2860 -580 {lab=vdd}
N 2860 -470 2860 -370 {lab=noa}
N 2660 -500 2740 -500 {lab=na}
N 2740 -500 2820 -500 {lab=na}
N 2740 -500 2740 -280 {lab=na}
N 2740 -280 2620 -280 {lab=na}
N 2620 -310 2620 -280 {lab=na}
N 2620 -280 2620 -10 {lab=na}
N 2620 -10 2620 70 {lab=na}
N 2620 70 2620 590 {lab=na}
N 3060 -280 3060 970 {lab=nb}
N 3060 970 3060 1190 {lab=nb}
N 3060 1190 3060 1790 {lab=nb}
N 820 -580 1020 -580 {lab=vdd}
N 1800 -580 2620 -580 {lab=vdd}
N 2620 -580 2860 -580 {lab=vdd}
N 2860 -580 3060 -580 {lab=vdd}
N 3060 -580 3300 -580 {lab=vdd}
N 720 -580 820 -580 {lab=vdd}
N 2860 -310 2860 200 {lab=iout}
N 2860 200 3580 200 {lab=iout}
N 2620 70 2700 70 {lab=na}
N 3060 970 3140 970 {lab=nb}
N 160 560 160 600 {lab=vss}
N 1020 -580 1800 -580 {lab=vdd}
N 3300 -310 3300 70 {lab=na}
C {lab_pin.sym} 3300 70 0 1 {name=l76 sig_type=std_logic lab=na}
C {lab_pin.sym} 980 -300 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 -220 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -410 0 1 {name=l4 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1100 -410 0 1 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1740 -460 0 0 {name=l7 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 100 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 260 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 200 30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 220 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -70 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 110 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 160 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 160 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 160 0 0 {name=l20 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1920 100 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 430 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 460 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 530 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 760 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 760 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 710 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 760 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 760 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 760 0 0 {name=l31 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1920 700 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1030 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 720 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 660 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1060 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1130 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1360 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1360 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1310 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1360 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1360 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1360 0 0 {name=l43 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1920 1300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1630 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 1320 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1660 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1730 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1960 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1960 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1910 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1960 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1960 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1960 0 0 {name=l54 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1920 1900 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2230 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 1920 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1860 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2260 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 -340 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -340 0 1 {name=l61 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3300 -340 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 -340 0 0 {name=l63 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2620 -340 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -340 0 1 {name=l65 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2860 -340 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -340 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3300 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 540 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 130 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1030 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1920 235 0 0 {name=w1 sig_type=std_logic lab=s4_pm}
C {lab_wire.sym} 1920 835 0 0 {name=w2 sig_type=std_logic lab=s4_nr}
C {lab_wire.sym} 1920 1435 0 0 {name=w3 sig_type=std_logic lab=s4_nm}
C {lab_wire.sym} 1920 2035 0 0 {name=w4 sig_type=std_logic lab=s4_pr}
C {lab_wire.sym} 1280 1260 0 0 {name=w5 sig_type=std_logic lab=d1_nm}
C {lab_wire.sym} 1280 660 0 0 {name=w6 sig_type=std_logic lab=d1_nr}
C {lab_wire.sym} 1280 60 0 0 {name=w7 sig_type=std_logic lab=d1_pm}
C {lab_wire.sym} 1280 1860 0 0 {name=w8 sig_type=std_logic lab=d1_pr}
C {lab_wire.sym} 2320 720 0 0 {name=w9 sig_type=std_logic lab=myn}
C {lab_wire.sym} 2320 1920 0 0 {name=w10 sig_type=std_logic lab=myp}
C {lab_wire.sym} 2470 -10 0 0 {name=w11 sig_type=std_logic lab=na}
C {lab_wire.sym} 2620 -420 0 0 {name=w12 sig_type=std_logic lab=naa}
C {lab_wire.sym} 2690 1190 0 0 {name=w13 sig_type=std_logic lab=nb}
C {lab_wire.sym} 3060 -420 0 0 {name=w14 sig_type=std_logic lab=nbb}
C {lab_wire.sym} 2860 -420 0 0 {name=w17 sig_type=std_logic lab=noa}
C {lab_wire.sym} 3300 -420 0 0 {name=w18 sig_type=std_logic lab=nob}
C {lab_wire.sym} 1080 1440 0 0 {name=w20 sig_type=std_logic lab=s1_nm}
C {lab_wire.sym} 1080 840 0 0 {name=w21 sig_type=std_logic lab=s1_nr}
C {lab_wire.sym} 1080 240 0 0 {name=w22 sig_type=std_logic lab=s1_pm}
C {lab_wire.sym} 1080 2040 0 0 {name=w23 sig_type=std_logic lab=s1_pr}
C {lab_wire.sym} 1220 1540 0 0 {name=w24 sig_type=std_logic lab=s2_nm}
C {lab_wire.sym} 1220 940 0 0 {name=w25 sig_type=std_logic lab=s2_nr}
C {lab_wire.sym} 1220 340 0 0 {name=w26 sig_type=std_logic lab=s2_pm}
C {lab_wire.sym} 1220 2140 0 0 {name=w27 sig_type=std_logic lab=s2_pr}
C {lab_wire.sym} 1680 1410 0 0 {name=w28 sig_type=std_logic lab=s3_nm}
C {lab_wire.sym} 1680 810 0 0 {name=w29 sig_type=std_logic lab=s3_nr}
C {lab_wire.sym} 1680 210 0 0 {name=w30 sig_type=std_logic lab=s3_pm}
C {lab_wire.sym} 1680 2010 0 0 {name=w31 sig_type=std_logic lab=s3_pr}
C {lab_wire.sym} 670 460 0 0 {name=w32 sig_type=std_logic lab=vfr}
C {lab_wire.sym} 650 160 0 0 {name=w33 sig_type=std_logic lab=vx}
C {lab_wire.sym} 1950 1260 0 0 {name=w34 sig_type=std_logic lab=xyn}
C {lab_wire.sym} 1950 60 0 0 {name=w35 sig_type=std_logic lab=xyp}
C {lab_wire.sym} 1950 660 0 0 {name=w36 sig_type=std_logic lab=yn}
C {lab_wire.sym} 1950 1860 0 0 {name=w37 sig_type=std_logic lab=yp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 300 0 0 {name=Msinkc w=48u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=l101 sig_type=std_logic lab=iout}
C {lab_pin.sym} 3880 300 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3920 330 0 1 {name=l103 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 3920 300 0 1 {name=l104 sig_type=std_logic lab=vss}
T {only stack under iout; w=48u l=2u: vdsat near the weak-inversion floor} 3960 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 500 0 0 {name=Msink0 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 470 0 1 {name=l105 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 3880 500 0 0 {name=l106 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 3920 530 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 500 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 500 0 0 {name=Msink1 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 470 0 1 {name=l109 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 4040 500 0 0 {name=l110 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4080 530 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 500 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 500 0 0 {name=Msink2 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4240 470 0 1 {name=l113 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 4200 500 0 0 {name=l114 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4240 530 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 500 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 500 0 0 {name=Msink3 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 470 0 1 {name=l117 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 4360 500 0 0 {name=l118 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4400 530 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 500 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 500 0 0 {name=Msink4 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 470 0 1 {name=l121 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 4520 500 0 0 {name=l122 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4560 530 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4560 500 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 500 0 0 {name=Msink5 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 470 0 1 {name=l125 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 4680 500 0 0 {name=l126 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4720 530 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 500 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 500 0 0 {name=Msink6 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 470 0 1 {name=l129 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 4840 500 0 0 {name=l130 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4880 530 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4880 500 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 500 0 0 {name=Msink7 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 470 0 1 {name=l133 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 5000 500 0 0 {name=l134 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5040 530 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5040 500 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 500 0 0 {name=Msink8 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 470 0 1 {name=l137 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 5160 500 0 0 {name=l138 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5200 530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5200 500 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 500 0 0 {name=Msink9 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5360 470 0 1 {name=l141 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 5320 500 0 0 {name=l142 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5360 530 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 500 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 500 0 0 {name=Msink10 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 470 0 1 {name=l145 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 5480 500 0 0 {name=l146 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5520 530 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5520 500 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 500 0 0 {name=Msink11 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 470 0 1 {name=l149 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 5640 500 0 0 {name=l150 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5680 530 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5680 500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 500 0 0 {name=Msink12 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 470 0 1 {name=l153 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 5800 500 0 0 {name=l154 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5840 530 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5840 500 0 1 {name=l156 sig_type=std_logic lab=vss}
T {15 units of mfd: fold current a little above ib at balance, for the falling edge} 3860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=Mfoldt w=48u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 670 0 1 {name=l157 sig_type=std_logic lab=na}
C {lab_pin.sym} 3880 700 0 0 {name=l158 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 3920 730 0 1 {name=l159 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 3920 700 0 1 {name=l160 sig_type=std_logic lab=vss}
T {holds nfc near the state level, so mfoldc sees the vds of msinkc} 3960 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 900 0 0 {name=Mfoldc w=48u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 870 0 1 {name=l161 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 3880 900 0 0 {name=l162 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3920 930 0 1 {name=l163 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 3920 900 0 1 {name=l164 sig_type=std_logic lab=vss}
T {matched to msinkc} 3960 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1100 0 0 {name=Mfold0 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1070 0 1 {name=l165 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 3880 1100 0 0 {name=l166 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 3920 1130 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 1100 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 1100 0 0 {name=Mfold1 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 1070 0 1 {name=l169 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 4040 1100 0 0 {name=l170 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4080 1130 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 1100 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 1100 0 0 {name=Mfold2 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4240 1070 0 1 {name=l173 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 4200 1100 0 0 {name=l174 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4240 1130 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4240 1100 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 1100 0 0 {name=Mfold3 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 1070 0 1 {name=l177 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 4360 1100 0 0 {name=l178 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4400 1130 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 1100 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 1100 0 0 {name=Mfold4 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 1070 0 1 {name=l181 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 4520 1100 0 0 {name=l182 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4560 1130 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4560 1100 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1100 0 0 {name=Mfold5 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1070 0 1 {name=l185 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 4680 1100 0 0 {name=l186 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4720 1130 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 1100 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 1100 0 0 {name=Mfold6 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 1070 0 1 {name=l189 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 4840 1100 0 0 {name=l190 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 4880 1130 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4880 1100 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5020 1100 0 0 {name=Mfold7 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5040 1070 0 1 {name=l193 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 5000 1100 0 0 {name=l194 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5040 1130 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5040 1100 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 1100 0 0 {name=Mfold8 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5200 1070 0 1 {name=l197 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 5160 1100 0 0 {name=l198 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5200 1130 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5200 1100 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 1100 0 0 {name=Mfold9 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5360 1070 0 1 {name=l201 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 5320 1100 0 0 {name=l202 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5360 1130 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 1100 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1100 0 0 {name=Mfold10 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 1070 0 1 {name=l205 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 5480 1100 0 0 {name=l206 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5520 1130 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5520 1100 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 1100 0 0 {name=Mfold11 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5680 1070 0 1 {name=l209 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 5640 1100 0 0 {name=l210 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5680 1130 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5680 1100 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 1100 0 0 {name=Mfold12 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 1070 0 1 {name=l213 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 5800 1100 0 0 {name=l214 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 5840 1130 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5840 1100 0 1 {name=l216 sig_type=std_logic lab=vss}
T {matched to msink0..14} 3860 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6140 300 0 0 {name=Mfp w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6160 330 0 1 {name=l217 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 6120 300 0 0 {name=l218 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6160 270 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6160 300 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6140 500 0 0 {name=Mfd w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6160 470 0 1 {name=l221 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 6120 500 0 0 {name=l222 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 6160 530 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6160 500 0 1 {name=l224 sig_type=std_logic lab=vss}
T {one unit of the sinks} 6200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6540 300 0 0 {name=Mcnp w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6560 330 0 1 {name=l225 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 6520 300 0 0 {name=l226 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6560 270 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6560 300 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6540 500 0 0 {name=Mcnd w=0.5u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6560 470 0 1 {name=l229 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 6520 500 0 0 {name=l230 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 6560 530 0 1 {name=l231 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 6560 500 0 1 {name=l232 sig_type=std_logic lab=vss}
T {high density: the units keep their saturation when msinkc runs out of room at the trough} 6600 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6540 700 0 0 {name=Mcns0 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6560 670 0 1 {name=l233 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 6520 700 0 0 {name=l234 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 6560 730 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6560 700 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 700 0 0 {name=Mcns1 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 670 0 1 {name=l237 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 6680 700 0 0 {name=l238 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 6720 730 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6720 700 0 1 {name=l240 sig_type=std_logic lab=vss}
T {two units at half their saturation current: ncn a few tens of mV above vss} 6500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6940 500 0 0 {name=Ccn model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6940 470 0 1 {name=l241 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 6940 530 0 1 {name=l242 sig_type=std_logic lab=vss}
T {holds vcn against the tone} 6960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7340 300 0 0 {name=Mcfp w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7360 330 0 1 {name=l243 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 7320 300 0 0 {name=l244 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 7360 270 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7360 300 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 500 0 0 {name=Mcfd w=3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7360 470 0 1 {name=l247 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 7320 500 0 0 {name=l248 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 7360 530 0 1 {name=l249 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 7360 500 0 1 {name=l250 sig_type=std_logic lab=vss}
T {mfoldt's density and source level} 7400 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 700 0 0 {name=Mcfr w=1u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7360 670 0 1 {name=l251 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 7320 700 0 0 {name=l252 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 7360 730 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7360 700 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 500 0 0 {name=Msink13 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 470 0 1 {name=l301 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 3720 500 0 0 {name=l302 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 3760 530 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 500 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 1100 0 0 {name=Mfold13 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 1070 0 1 {name=l305 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 3720 1100 0 0 {name=l306 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 3760 1130 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 1100 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 500 0 0 {name=Msink14 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 470 0 1 {name=l309 sig_type=std_logic lab=nsk}
C {lab_pin.sym} 3560 500 0 0 {name=l310 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 3600 530 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 500 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1100 0 0 {name=Mfold14 w=8u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 1070 0 1 {name=l313 sig_type=std_logic lab=nfl}
C {lab_pin.sym} 3560 1100 0 0 {name=l314 sig_type=std_logic lab=vfold}
C {lab_pin.sym} 3600 1130 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 1100 0 1 {name=l316 sig_type=std_logic lab=vss}
T {state device at 0.625 uA: l=12u puts it near vt + vov0} 7400 730 0 0 0.2 0.2 {}
T {holds the tails gate against the tone} 20 -270 0 0 0.2 0.2 {}
T {0.625 uA unit at the tails density} 160 -240 0 0 0.2 0.2 {}
T {0.625 uA unit} 440 -240 0 0 0.2 0.2 {}
T {0.625 uA unit} 580 -240 0 0 0.2 0.2 {}
T {0.625 uA into the pmos diode} 830 -255 0 0 0.2 0.2 {}
T {pmos bias diode} 830 -562 0 0 0.2 0.2 {}
T {wide-swing diode: cascode VSG plus the mirror vdsat} 1030 -562 0 0 0.2 0.2 {}
T {0.625 uA} 1030 -255 0 0 0.2 0.2 {}
T {holds vcp against the tone} 1820 -510 0 0 0.2 0.2 {}
T {current through mfx} 40 40 0 0 0.2 0.2 {}
T {weak inversion: vgs below vt of mx} 40 300 0 0 0.2 0.2 {}
T {l=4u: square-law unit} 40 505 0 0 0.2 0.2 {}
T {dominant pole of the x loop} 60 450 0 0 0.2 0.2 {}
T {same copy for the return} 640 40 0 0 0.2 0.2 {}
T {low density: return stays saturated at low ix} 390 535 0 0 0.2 0.2 {}
T {returns the mfx current} 760 535 0 0 0.2 0.2 {}
T {l=4u: ratio sets the light device} 960 -95 0 0 0.2 0.2 {}
T {w=4u: low gate load on the output} 1030 205 0 0 0.2 0.2 {}
T {diode: no follower above vdd at slow} 1630 85 0 0 0.2 0.2 {}
T {240k: pair range past 0.3 V} 1165 222 0 0 0.2 0.2 {}
T {w=2u: lower vdsat under the tone, tails matched} 960 475 0 0 0.2 0.2 {}
T {2 units: beta_xy = 2 beta} 2280 160 0 0 0.2 0.2 {}
T {2 units in series: beta / 2} 2330 2028 0 0 0.2 0.2 {}
T {w/l=32: low vdsat at 20 uA, same gate area} 2360 -560 0 0 0.2 0.2 {}
T {cascode: mirror ratio sets dc gain} 2340 -300 0 0 0.2 0.2 {}
