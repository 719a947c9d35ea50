v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 140 0 1 {name=p1 lab=vdd}
C {iopin.sym} 80 680 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 1300 0 0 {name=p3 lab=v2}
C {ipin.sym} 940 1300 0 0 {name=p4 lab=vmid}
C {ipin.sym} -40 400 0 0 {name=p5 lab=ibias}
C {ipin.sym} 700 1300 0 0 {name=p6 lab=vfb}
C {opin.sym} 3080 1260 0 0 {name=p7 lab=vout}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 460 0 0 {name=Mbias0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=Mbias1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 460 0 0 {name=Mpref w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=Mprep0 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=Mprep1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=Mprep2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 200 0 0 {name=Mprep3 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=Mprep4 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Mprep5 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=Mrep0 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 0 0 {name=Mrep1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=Mrep2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 200 0 0 {name=Mrep3 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 200 0 0 {name=Mrep4 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 200 0 0 {name=Mrep5 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 200 0 0 {name=Mrep6 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mrep7 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 200 0 0 {name=Mrep8 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 200 0 0 {name=Mrep9 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 200 0 0 {name=Mrep10 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 200 0 0 {name=Mrep11 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=Mrep12 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 200 0 0 {name=Mrep13 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 200 0 0 {name=Mrep14 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 200 0 0 {name=Mrep15 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 200 0 0 {name=Mrep16 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 560 0 0 {name=Mrep w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 400 0 0 {name=Mfol w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 560 0 0 {name=Mfolsink w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3630 330 0 0 {name=Cnd model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=Ma1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1300 0 0 {name=Ma2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=Mb1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=Mb2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1440 0 0 {name=Mtsa1_0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=Mtsa1_1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1440 0 0 {name=Mtsa2_0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1440 0 0 {name=Mtsa2_1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1440 0 0 {name=Mtsb1_0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1440 0 0 {name=Mtsb1_1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1440 0 0 {name=Mtsb2_0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=Mtsb2_1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 340 1360 3 1 {name=Rda w=0.5e-6 l=25.5e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 860 1360 1 0 {name=Rdb w=0.5e-6 l=25.5e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1100 0 1 {name=Ml1_0 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 1 {name=Ml1_1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 1 {name=Ml1_2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1100 0 1 {name=Ml1_3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1100 0 0 {name=Ml2_0 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=Ml2_1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=Ml2_2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1100 0 0 {name=Ml2_3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=Mo0 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1100 0 0 {name=Mo1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1100 0 0 {name=Mo2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1100 0 0 {name=Mo3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1100 0 0 {name=Mo4 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1100 0 0 {name=Mo5 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1100 0 0 {name=Mo6 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1100 0 0 {name=Mo7 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1100 0 0 {name=Mo8 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1100 0 0 {name=Mo9 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1100 0 0 {name=Mo10 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1100 0 0 {name=Mo11 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=Mos0 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1440 0 0 {name=Mos1 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1440 0 0 {name=Mos2 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1440 0 0 {name=Mos3 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1440 0 0 {name=Mos4 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1440 0 0 {name=Mos5 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1440 0 0 {name=Mos6 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1440 0 0 {name=Mos7 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1440 0 0 {name=Mos8 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1440 0 0 {name=Mos9 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1440 0 0 {name=Mos10 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1440 0 0 {name=Mos11 w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2880 1200 2 1 {name=Rz w=0.5e-6 l=40e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2880 1090 2 1 {name=Cc model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {capa.sym} 1080 1260 0 0 {name=Cw_nl m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 4100 500 0 0 {name=Cw_vrep m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 3780 330 0 0 {name=Cw_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 80 460 80 490 {lab=vss}
N 80 430 80 400 {lab=ibias}
N 40 460 30 460 {lab=ibias}
N 30 460 30 400 {lab=ibias}
N 80 490 80 680 {lab=vss}
N 220 460 220 490 {lab=vss}
N 220 430 220 400 {lab=ibias}
N 180 460 170 460 {lab=ibias}
N 170 460 170 400 {lab=ibias}
N 220 490 220 680 {lab=vss}
N 380 460 380 490 {lab=vss}
N 340 460 330 460 {lab=ibias}
N 330 460 330 400 {lab=ibias}
N -40 400 30 400 {lab=ibias}
N 30 400 80 400 {lab=ibias}
N 80 400 170 400 {lab=ibias}
N 170 400 220 400 {lab=ibias}
N 220 400 330 400 {lab=ibias}
N 380 430 380 260 {lab=prep}
N 380 490 380 680 {lab=vss}
N 520 200 520 170 {lab=vdd}
N 520 170 520 140 {lab=vdd}
N 520 230 520 260 {lab=prep}
N 480 200 470 200 {lab=prep}
N 470 200 470 260 {lab=prep}
N 640 200 640 170 {lab=vdd}
N 640 170 640 140 {lab=vdd}
N 640 230 640 260 {lab=prep}
N 600 200 590 200 {lab=prep}
N 590 200 590 260 {lab=prep}
N 760 200 760 170 {lab=vdd}
N 760 170 760 140 {lab=vdd}
N 760 230 760 260 {lab=prep}
N 720 200 710 200 {lab=prep}
N 710 200 710 260 {lab=prep}
N 880 200 880 170 {lab=vdd}
N 880 170 880 140 {lab=vdd}
N 880 230 880 260 {lab=prep}
N 840 200 830 200 {lab=prep}
N 830 200 830 260 {lab=prep}
N 1000 200 1000 170 {lab=vdd}
N 1000 170 1000 140 {lab=vdd}
N 1000 230 1000 260 {lab=prep}
N 960 200 950 200 {lab=prep}
N 950 200 950 260 {lab=prep}
N 1120 200 1120 170 {lab=vdd}
N 1120 170 1120 140 {lab=vdd}
N 1120 230 1120 260 {lab=prep}
N 1080 200 1070 200 {lab=prep}
N 1070 200 1070 260 {lab=prep}
N 520 140 640 140 {lab=vdd}
N 640 140 760 140 {lab=vdd}
N 760 140 880 140 {lab=vdd}
N 880 140 1000 140 {lab=vdd}
N 1000 140 1120 140 {lab=vdd}
N 520 260 590 260 {lab=prep}
N 590 260 640 260 {lab=prep}
N 640 260 710 260 {lab=prep}
N 710 260 760 260 {lab=prep}
N 760 260 830 260 {lab=prep}
N 830 260 880 260 {lab=prep}
N 880 260 950 260 {lab=prep}
N 950 260 1000 260 {lab=prep}
N 1000 260 1070 260 {lab=prep}
N 1070 260 1120 260 {lab=prep}
N 470 260 520 260 {lab=prep}
N 520 260 590 260 {lab=prep}
N 590 260 640 260 {lab=prep}
N 640 260 710 260 {lab=prep}
N 710 260 760 260 {lab=prep}
N 760 260 830 260 {lab=prep}
N 830 260 880 260 {lab=prep}
N 880 260 950 260 {lab=prep}
N 950 260 1000 260 {lab=prep}
N 1000 260 1070 260 {lab=prep}
N 1070 260 1120 260 {lab=prep}
N 1280 200 1280 170 {lab=vdd}
N 1280 170 1280 140 {lab=vdd}
N 1280 230 1280 300 {lab=nd}
N 1240 200 1230 200 {lab=prep}
N 1230 200 1230 260 {lab=prep}
N 1400 200 1400 170 {lab=vdd}
N 1400 170 1400 140 {lab=vdd}
N 1400 230 1400 300 {lab=nd}
N 1360 200 1350 200 {lab=prep}
N 1350 200 1350 260 {lab=prep}
N 1520 200 1520 170 {lab=vdd}
N 1520 170 1520 140 {lab=vdd}
N 1520 230 1520 300 {lab=nd}
N 1480 200 1470 200 {lab=prep}
N 1470 200 1470 260 {lab=prep}
N 1640 200 1640 170 {lab=vdd}
N 1640 170 1640 140 {lab=vdd}
N 1640 230 1640 300 {lab=nd}
N 1600 200 1590 200 {lab=prep}
N 1590 200 1590 260 {lab=prep}
N 1760 200 1760 170 {lab=vdd}
N 1760 170 1760 140 {lab=vdd}
N 1760 230 1760 300 {lab=nd}
N 1720 200 1710 200 {lab=prep}
N 1710 200 1710 260 {lab=prep}
N 1880 200 1880 170 {lab=vdd}
N 1880 170 1880 140 {lab=vdd}
N 1880 230 1880 300 {lab=nd}
N 1840 200 1830 200 {lab=prep}
N 1830 200 1830 260 {lab=prep}
N 2000 200 2000 170 {lab=vdd}
N 2000 170 2000 140 {lab=vdd}
N 2000 230 2000 300 {lab=nd}
N 1960 200 1950 200 {lab=prep}
N 1950 200 1950 260 {lab=prep}
N 2120 200 2120 170 {lab=vdd}
N 2120 170 2120 140 {lab=vdd}
N 2120 230 2120 300 {lab=nd}
N 2080 200 2070 200 {lab=prep}
N 2070 200 2070 260 {lab=prep}
N 2240 200 2240 170 {lab=vdd}
N 2240 170 2240 140 {lab=vdd}
N 2240 230 2240 300 {lab=nd}
N 2200 200 2190 200 {lab=prep}
N 2190 200 2190 260 {lab=prep}
N 2360 200 2360 170 {lab=vdd}
N 2360 170 2360 140 {lab=vdd}
N 2360 230 2360 300 {lab=nd}
N 2320 200 2310 200 {lab=prep}
N 2310 200 2310 260 {lab=prep}
N 2480 200 2480 170 {lab=vdd}
N 2480 170 2480 140 {lab=vdd}
N 2480 230 2480 300 {lab=nd}
N 2440 200 2430 200 {lab=prep}
N 2430 200 2430 260 {lab=prep}
N 2600 200 2600 170 {lab=vdd}
N 2600 170 2600 140 {lab=vdd}
N 2600 230 2600 300 {lab=nd}
N 2560 200 2550 200 {lab=prep}
N 2550 200 2550 260 {lab=prep}
N 2720 200 2720 170 {lab=vdd}
N 2720 170 2720 140 {lab=vdd}
N 2720 230 2720 300 {lab=nd}
N 2680 200 2670 200 {lab=prep}
N 2670 200 2670 260 {lab=prep}
N 2840 200 2840 170 {lab=vdd}
N 2840 170 2840 140 {lab=vdd}
N 2840 230 2840 300 {lab=nd}
N 2800 200 2790 200 {lab=prep}
N 2790 200 2790 260 {lab=prep}
N 2960 200 2960 170 {lab=vdd}
N 2960 170 2960 140 {lab=vdd}
N 2960 230 2960 300 {lab=nd}
N 2920 200 2910 200 {lab=prep}
N 2910 200 2910 260 {lab=prep}
N 3080 200 3080 170 {lab=vdd}
N 3080 170 3080 140 {lab=vdd}
N 3080 230 3080 300 {lab=nd}
N 3040 200 3030 200 {lab=prep}
N 3030 200 3030 260 {lab=prep}
N 3200 200 3200 170 {lab=vdd}
N 3200 170 3200 140 {lab=vdd}
N 3200 230 3200 300 {lab=nd}
N 3160 200 3150 200 {lab=prep}
N 3150 200 3150 260 {lab=prep}
N 1280 140 1400 140 {lab=vdd}
N 1400 140 1520 140 {lab=vdd}
N 1520 140 1640 140 {lab=vdd}
N 1640 140 1760 140 {lab=vdd}
N 1760 140 1880 140 {lab=vdd}
N 1880 140 2000 140 {lab=vdd}
N 2000 140 2120 140 {lab=vdd}
N 2120 140 2240 140 {lab=vdd}
N 2240 140 2360 140 {lab=vdd}
N 2360 140 2480 140 {lab=vdd}
N 2480 140 2600 140 {lab=vdd}
N 2600 140 2720 140 {lab=vdd}
N 2720 140 2840 140 {lab=vdd}
N 2840 140 2960 140 {lab=vdd}
N 2960 140 3080 140 {lab=vdd}
N 3080 140 3200 140 {lab=vdd}
N 1280 300 1400 300 {lab=nd}
N 1400 300 1520 300 {lab=nd}
N 1520 300 1640 300 {lab=nd}
N 1640 300 1760 300 {lab=nd}
N 1760 300 1880 300 {lab=nd}
N 1880 300 2000 300 {lab=nd}
N 2000 300 2120 300 {lab=nd}
N 2120 300 2240 300 {lab=nd}
N 2240 300 2360 300 {lab=nd}
N 2360 300 2480 300 {lab=nd}
N 2480 300 2600 300 {lab=nd}
N 2600 300 2720 300 {lab=nd}
N 2720 300 2840 300 {lab=nd}
N 2840 300 2960 300 {lab=nd}
N 2960 300 3080 300 {lab=nd}
N 3080 300 3200 300 {lab=nd}
N 1230 260 1350 260 {lab=prep}
N 1350 260 1470 260 {lab=prep}
N 1470 260 1590 260 {lab=prep}
N 1590 260 1710 260 {lab=prep}
N 1710 260 1830 260 {lab=prep}
N 1830 260 1950 260 {lab=prep}
N 1950 260 2070 260 {lab=prep}
N 2070 260 2190 260 {lab=prep}
N 2190 260 2310 260 {lab=prep}
N 2310 260 2430 260 {lab=prep}
N 2430 260 2550 260 {lab=prep}
N 2550 260 2670 260 {lab=prep}
N 2670 260 2790 260 {lab=prep}
N 2790 260 2910 260 {lab=prep}
N 2910 260 3030 260 {lab=prep}
N 3030 260 3150 260 {lab=prep}
N 380 260 470 260 {lab=prep}
N 1120 260 1230 260 {lab=prep}
N 1120 140 1280 140 {lab=vdd}
N 40 140 520 140 {lab=vdd}
N 3500 560 3500 590 {lab=vss}
N 3200 300 3500 300 {lab=nd}
N 3500 300 3630 300 {lab=nd}
N 3630 300 3780 300 {lab=nd}
N 3500 530 3500 400 {lab=nd}
N 3500 400 3500 300 {lab=nd}
N 3500 590 3500 680 {lab=vss}
N 3460 560 3440 560 {lab=vrep}
N 3440 560 3440 470 {lab=vrep}
N 3440 470 3940 470 {lab=vrep}
N 3900 400 3500 400 {lab=nd}
N 3940 370 3940 140 {lab=vdd}
N 3940 140 3200 140 {lab=vdd}
N 3940 430 3940 470 {lab=vrep}
N 3940 470 3940 530 {lab=vrep}
N 3940 560 3940 590 {lab=vss}
N 3940 590 3940 680 {lab=vss}
N 3940 470 4100 470 {lab=vrep}
N 4100 470 4200 470 {lab=vrep}
N 80 680 220 680 {lab=vss}
N 220 680 380 680 {lab=vss}
N 380 680 3500 680 {lab=vss}
N 3500 680 3940 680 {lab=vss}
N 220 1270 220 1200 {lab=nl}
N 460 1270 460 1240 {lab=nr}
N 740 1270 740 1240 {lab=nr}
N 980 1270 980 1200 {lab=nl}
N -40 1300 180 1300 {lab=v2}
N 220 1330 220 1360 {lab=sa1}
N 220 1360 220 1380 {lab=sa1}
N 220 1360 310 1360 {lab=sa1}
N 160 1380 220 1380 {lab=sa1}
N 220 1380 280 1380 {lab=sa1}
N 160 1380 160 1410 {lab=sa1}
N 160 1440 160 1470 {lab=vss}
N 160 1470 160 1540 {lab=vss}
N 280 1380 280 1410 {lab=sa1}
N 280 1440 280 1470 {lab=vss}
N 280 1470 280 1540 {lab=vss}
N 460 1330 460 1360 {lab=sa2}
N 460 1360 460 1380 {lab=sa2}
N 370 1360 460 1360 {lab=sa2}
N 400 1380 460 1380 {lab=sa2}
N 460 1380 520 1380 {lab=sa2}
N 400 1380 400 1410 {lab=sa2}
N 400 1440 400 1470 {lab=vss}
N 400 1470 400 1540 {lab=vss}
N 520 1380 520 1410 {lab=sa2}
N 520 1440 520 1470 {lab=vss}
N 520 1470 520 1540 {lab=vss}
N 740 1330 740 1360 {lab=sb2}
N 740 1360 740 1380 {lab=sb2}
N 740 1360 830 1360 {lab=sb2}
N 680 1380 740 1380 {lab=sb2}
N 740 1380 800 1380 {lab=sb2}
N 680 1380 680 1410 {lab=sb2}
N 680 1440 680 1470 {lab=vss}
N 680 1470 680 1540 {lab=vss}
N 800 1380 800 1410 {lab=sb2}
N 800 1440 800 1470 {lab=vss}
N 800 1470 800 1540 {lab=vss}
N 980 1330 980 1360 {lab=sb1}
N 980 1360 980 1380 {lab=sb1}
N 890 1360 980 1360 {lab=sb1}
N 920 1380 980 1380 {lab=sb1}
N 980 1380 1040 1380 {lab=sb1}
N 920 1380 920 1410 {lab=sb1}
N 920 1440 920 1470 {lab=vss}
N 920 1470 920 1540 {lab=vss}
N 1040 1380 1040 1410 {lab=sb1}
N 1040 1440 1040 1470 {lab=vss}
N 1040 1470 1040 1540 {lab=vss}
N 160 1100 160 1070 {lab=vdd}
N 160 1070 160 1020 {lab=vdd}
N 280 1100 280 1070 {lab=vdd}
N 280 1070 280 1020 {lab=vdd}
N 400 1100 400 1070 {lab=vdd}
N 400 1070 400 1020 {lab=vdd}
N 520 1100 520 1070 {lab=vdd}
N 520 1070 520 1020 {lab=vdd}
N 680 1100 680 1070 {lab=vdd}
N 680 1070 680 1020 {lab=vdd}
N 800 1100 800 1070 {lab=vdd}
N 800 1070 800 1020 {lab=vdd}
N 920 1100 920 1070 {lab=vdd}
N 920 1070 920 1020 {lab=vdd}
N 1040 1100 1040 1070 {lab=vdd}
N 1040 1070 1040 1020 {lab=vdd}
N 160 1130 160 1200 {lab=nl}
N 280 1130 280 1200 {lab=nl}
N 400 1130 400 1200 {lab=nl}
N 520 1130 520 1200 {lab=nl}
N 680 1130 680 1160 {lab=nr}
N 800 1130 800 1160 {lab=nr}
N 920 1130 920 1160 {lab=nr}
N 1040 1130 1040 1160 {lab=nr}
N 200 1100 210 1100 {lab=nr}
N 210 1100 210 1160 {lab=nr}
N 320 1100 330 1100 {lab=nr}
N 330 1100 330 1160 {lab=nr}
N 440 1100 450 1100 {lab=nr}
N 450 1100 450 1160 {lab=nr}
N 560 1100 600 1100 {lab=nr}
N 600 1100 640 1100 {lab=nr}
N 600 1100 600 1160 {lab=nr}
N 760 1100 750 1100 {lab=nr}
N 750 1100 750 1160 {lab=nr}
N 880 1100 870 1100 {lab=nr}
N 870 1100 870 1160 {lab=nr}
N 1000 1100 990 1100 {lab=nr}
N 990 1100 990 1160 {lab=nr}
N 210 1160 330 1160 {lab=nr}
N 330 1160 450 1160 {lab=nr}
N 450 1160 600 1160 {lab=nr}
N 600 1160 680 1160 {lab=nr}
N 680 1160 750 1160 {lab=nr}
N 750 1160 800 1160 {lab=nr}
N 800 1160 870 1160 {lab=nr}
N 870 1160 920 1160 {lab=nr}
N 920 1160 990 1160 {lab=nr}
N 990 1160 1040 1160 {lab=nr}
N 680 1160 680 1240 {lab=nr}
N 460 1240 680 1240 {lab=nr}
N 680 1240 740 1240 {lab=nr}
N 160 1200 220 1200 {lab=nl}
N 220 1200 280 1200 {lab=nl}
N 280 1200 400 1200 {lab=nl}
N 400 1200 520 1200 {lab=nl}
N 520 1200 980 1200 {lab=nl}
N 120 1440 110 1440 {lab=ibias}
N 110 1440 110 1500 {lab=ibias}
N 240 1440 230 1440 {lab=ibias}
N 230 1440 230 1500 {lab=ibias}
N 360 1440 350 1440 {lab=ibias}
N 350 1440 350 1500 {lab=ibias}
N 480 1440 470 1440 {lab=ibias}
N 470 1440 470 1500 {lab=ibias}
N 640 1440 630 1440 {lab=ibias}
N 630 1440 630 1500 {lab=ibias}
N 760 1440 750 1440 {lab=ibias}
N 750 1440 750 1500 {lab=ibias}
N 880 1440 870 1440 {lab=ibias}
N 870 1440 870 1500 {lab=ibias}
N 1000 1440 990 1440 {lab=ibias}
N 990 1440 990 1500 {lab=ibias}
N 110 1500 230 1500 {lab=ibias}
N 230 1500 350 1500 {lab=ibias}
N 350 1500 470 1500 {lab=ibias}
N 470 1500 630 1500 {lab=ibias}
N 630 1500 750 1500 {lab=ibias}
N 750 1500 870 1500 {lab=ibias}
N 870 1500 990 1500 {lab=ibias}
N 980 1200 1080 1200 {lab=nl}
N 1080 1200 1080 1230 {lab=nl}
N 1320 1100 1320 1070 {lab=vdd}
N 1320 1070 1320 1020 {lab=vdd}
N 1320 1130 1320 1260 {lab=vout}
N 1280 1100 1270 1100 {lab=nl}
N 1270 1100 1270 1160 {lab=nl}
N 1440 1100 1440 1070 {lab=vdd}
N 1440 1070 1440 1020 {lab=vdd}
N 1440 1130 1440 1260 {lab=vout}
N 1400 1100 1390 1100 {lab=nl}
N 1390 1100 1390 1160 {lab=nl}
N 1560 1100 1560 1070 {lab=vdd}
N 1560 1070 1560 1020 {lab=vdd}
N 1560 1130 1560 1260 {lab=vout}
N 1520 1100 1510 1100 {lab=nl}
N 1510 1100 1510 1160 {lab=nl}
N 1680 1100 1680 1070 {lab=vdd}
N 1680 1070 1680 1020 {lab=vdd}
N 1680 1130 1680 1260 {lab=vout}
N 1640 1100 1630 1100 {lab=nl}
N 1630 1100 1630 1160 {lab=nl}
N 1800 1100 1800 1070 {lab=vdd}
N 1800 1070 1800 1020 {lab=vdd}
N 1800 1130 1800 1260 {lab=vout}
N 1760 1100 1750 1100 {lab=nl}
N 1750 1100 1750 1160 {lab=nl}
N 1920 1100 1920 1070 {lab=vdd}
N 1920 1070 1920 1020 {lab=vdd}
N 1920 1130 1920 1260 {lab=vout}
N 1880 1100 1870 1100 {lab=nl}
N 1870 1100 1870 1160 {lab=nl}
N 2040 1100 2040 1070 {lab=vdd}
N 2040 1070 2040 1020 {lab=vdd}
N 2040 1130 2040 1260 {lab=vout}
N 2000 1100 1990 1100 {lab=nl}
N 1990 1100 1990 1160 {lab=nl}
N 2160 1100 2160 1070 {lab=vdd}
N 2160 1070 2160 1020 {lab=vdd}
N 2160 1130 2160 1260 {lab=vout}
N 2120 1100 2110 1100 {lab=nl}
N 2110 1100 2110 1160 {lab=nl}
N 2280 1100 2280 1070 {lab=vdd}
N 2280 1070 2280 1020 {lab=vdd}
N 2280 1130 2280 1260 {lab=vout}
N 2240 1100 2230 1100 {lab=nl}
N 2230 1100 2230 1160 {lab=nl}
N 2400 1100 2400 1070 {lab=vdd}
N 2400 1070 2400 1020 {lab=vdd}
N 2400 1130 2400 1260 {lab=vout}
N 2360 1100 2350 1100 {lab=nl}
N 2350 1100 2350 1160 {lab=nl}
N 2520 1100 2520 1070 {lab=vdd}
N 2520 1070 2520 1020 {lab=vdd}
N 2520 1130 2520 1260 {lab=vout}
N 2480 1100 2470 1100 {lab=nl}
N 2470 1100 2470 1160 {lab=nl}
N 2640 1100 2640 1070 {lab=vdd}
N 2640 1070 2640 1020 {lab=vdd}
N 2640 1130 2640 1260 {lab=vout}
N 2600 1100 2590 1100 {lab=nl}
N 2590 1100 2590 1160 {lab=nl}
N 1320 1020 1440 1020 {lab=vdd}
N 1440 1020 1560 1020 {lab=vdd}
N 1560 1020 1680 1020 {lab=vdd}
N 1680 1020 1800 1020 {lab=vdd}
N 1800 1020 1920 1020 {lab=vdd}
N 1920 1020 2040 1020 {lab=vdd}
N 2040 1020 2160 1020 {lab=vdd}
N 2160 1020 2280 1020 {lab=vdd}
N 2280 1020 2400 1020 {lab=vdd}
N 2400 1020 2520 1020 {lab=vdd}
N 2520 1020 2640 1020 {lab=vdd}
N 1320 1260 1440 1260 {lab=vout}
N 1440 1260 1560 1260 {lab=vout}
N 1560 1260 1680 1260 {lab=vout}
N 1680 1260 1800 1260 {lab=vout}
N 1800 1260 1920 1260 {lab=vout}
N 1920 1260 2040 1260 {lab=vout}
N 2040 1260 2160 1260 {lab=vout}
N 2160 1260 2280 1260 {lab=vout}
N 2280 1260 2400 1260 {lab=vout}
N 2400 1260 2520 1260 {lab=vout}
N 2520 1260 2640 1260 {lab=vout}
N 1270 1160 1390 1160 {lab=nl}
N 1390 1160 1510 1160 {lab=nl}
N 1510 1160 1630 1160 {lab=nl}
N 1630 1160 1750 1160 {lab=nl}
N 1750 1160 1870 1160 {lab=nl}
N 1870 1160 1990 1160 {lab=nl}
N 1990 1160 2110 1160 {lab=nl}
N 2110 1160 2230 1160 {lab=nl}
N 2230 1160 2350 1160 {lab=nl}
N 2350 1160 2470 1160 {lab=nl}
N 2470 1160 2590 1160 {lab=nl}
N 1080 1200 1180 1200 {lab=nl}
N 1180 1200 1180 1160 {lab=nl}
N 1180 1160 1270 1160 {lab=nl}
N 1320 1440 1320 1470 {lab=vss}
N 1320 1470 1320 1540 {lab=vss}
N 1320 1410 1320 1260 {lab=vout}
N 1280 1440 1270 1440 {lab=ibias}
N 1270 1440 1270 1500 {lab=ibias}
N 1440 1440 1440 1470 {lab=vss}
N 1440 1470 1440 1540 {lab=vss}
N 1440 1410 1440 1260 {lab=vout}
N 1400 1440 1390 1440 {lab=ibias}
N 1390 1440 1390 1500 {lab=ibias}
N 1560 1440 1560 1470 {lab=vss}
N 1560 1470 1560 1540 {lab=vss}
N 1560 1410 1560 1260 {lab=vout}
N 1520 1440 1510 1440 {lab=ibias}
N 1510 1440 1510 1500 {lab=ibias}
N 1680 1440 1680 1470 {lab=vss}
N 1680 1470 1680 1540 {lab=vss}
N 1680 1410 1680 1260 {lab=vout}
N 1640 1440 1630 1440 {lab=ibias}
N 1630 1440 1630 1500 {lab=ibias}
N 1800 1440 1800 1470 {lab=vss}
N 1800 1470 1800 1540 {lab=vss}
N 1800 1410 1800 1260 {lab=vout}
N 1760 1440 1750 1440 {lab=ibias}
N 1750 1440 1750 1500 {lab=ibias}
N 1920 1440 1920 1470 {lab=vss}
N 1920 1470 1920 1540 {lab=vss}
N 1920 1410 1920 1260 {lab=vout}
N 1880 1440 1870 1440 {lab=ibias}
N 1870 1440 1870 1500 {lab=ibias}
N 2040 1440 2040 1470 {lab=vss}
N 2040 1470 2040 1540 {lab=vss}
N 2040 1410 2040 1260 {lab=vout}
N 2000 1440 1990 1440 {lab=ibias}
N 1990 1440 1990 1500 {lab=ibias}
N 2160 1440 2160 1470 {lab=vss}
N 2160 1470 2160 1540 {lab=vss}
N 2160 1410 2160 1260 {lab=vout}
N 2120 1440 2110 1440 {lab=ibias}
N 2110 1440 2110 1500 {lab=ibias}
N 2280 1440 2280 1470 {lab=vss}
N 2280 1470 2280 1540 {lab=vss}
N 2280 1410 2280 1260 {lab=vout}
N 2240 1440 2230 1440 {lab=ibias}
N 2230 1440 2230 1500 {lab=ibias}
N 2400 1440 2400 1470 {lab=vss}
N 2400 1470 2400 1540 {lab=vss}
N 2400 1410 2400 1260 {lab=vout}
N 2360 1440 2350 1440 {lab=ibias}
N 2350 1440 2350 1500 {lab=ibias}
N 2520 1440 2520 1470 {lab=vss}
N 2520 1470 2520 1540 {lab=vss}
N 2520 1410 2520 1260 {lab=vout}
N 2480 1440 2470 1440 {lab=ibias}
N 2470 1440 2470 1500 {lab=ibias}
N 2640 1440 2640 1470 {lab=vss}
N 2640 1470 2640 1540 {lab=vss}
N 2640 1410 2640 1260 {lab=vout}
N 2600 1440 2590 1440 {lab=ibias}
N 2590 1440 2590 1500 {lab=ibias}
N 1320 1540 1440 1540 {lab=vss}
N 1440 1540 1560 1540 {lab=vss}
N 1560 1540 1680 1540 {lab=vss}
N 1680 1540 1800 1540 {lab=vss}
N 1800 1540 1920 1540 {lab=vss}
N 1920 1540 2040 1540 {lab=vss}
N 2040 1540 2160 1540 {lab=vss}
N 2160 1540 2280 1540 {lab=vss}
N 2280 1540 2400 1540 {lab=vss}
N 2400 1540 2520 1540 {lab=vss}
N 2520 1540 2640 1540 {lab=vss}
N 1320 1260 1440 1260 {lab=vout}
N 1440 1260 1560 1260 {lab=vout}
N 1560 1260 1680 1260 {lab=vout}
N 1680 1260 1800 1260 {lab=vout}
N 1800 1260 1920 1260 {lab=vout}
N 1920 1260 2040 1260 {lab=vout}
N 2040 1260 2160 1260 {lab=vout}
N 2160 1260 2280 1260 {lab=vout}
N 2280 1260 2400 1260 {lab=vout}
N 2400 1260 2520 1260 {lab=vout}
N 2520 1260 2640 1260 {lab=vout}
N 1270 1500 1390 1500 {lab=ibias}
N 1390 1500 1510 1500 {lab=ibias}
N 1510 1500 1630 1500 {lab=ibias}
N 1630 1500 1750 1500 {lab=ibias}
N 1750 1500 1870 1500 {lab=ibias}
N 1870 1500 1990 1500 {lab=ibias}
N 1990 1500 2110 1500 {lab=ibias}
N 2110 1500 2230 1500 {lab=ibias}
N 2230 1500 2350 1500 {lab=ibias}
N 2350 1500 2470 1500 {lab=ibias}
N 2470 1500 2590 1500 {lab=ibias}
N 40 1020 160 1020 {lab=vdd}
N 160 1020 280 1020 {lab=vdd}
N 280 1020 400 1020 {lab=vdd}
N 400 1020 520 1020 {lab=vdd}
N 520 1020 680 1020 {lab=vdd}
N 680 1020 800 1020 {lab=vdd}
N 800 1020 920 1020 {lab=vdd}
N 920 1020 1040 1020 {lab=vdd}
N 1040 1020 1320 1020 {lab=vdd}
N 1320 1020 1440 1020 {lab=vdd}
N 1440 1020 1560 1020 {lab=vdd}
N 1560 1020 1680 1020 {lab=vdd}
N 1680 1020 1800 1020 {lab=vdd}
N 1800 1020 1920 1020 {lab=vdd}
N 1920 1020 2040 1020 {lab=vdd}
N 2040 1020 2160 1020 {lab=vdd}
N 2160 1020 2280 1020 {lab=vdd}
N 2280 1020 2400 1020 {lab=vdd}
N 2400 1020 2520 1020 {lab=vdd}
N 2520 1020 2640 1020 {lab=vdd}
N 100 1540 160 1540 {lab=vss}
N 160 1540 280 1540 {lab=vss}
N 280 1540 400 1540 {lab=vss}
N 400 1540 520 1540 {lab=vss}
N 520 1540 680 1540 {lab=vss}
N 680 1540 800 1540 {lab=vss}
N 800 1540 920 1540 {lab=vss}
N 920 1540 1040 1540 {lab=vss}
N 1040 1540 1320 1540 {lab=vss}
N 1320 1540 1440 1540 {lab=vss}
N 1440 1540 1560 1540 {lab=vss}
N 1560 1540 1680 1540 {lab=vss}
N 1680 1540 1800 1540 {lab=vss}
N 1800 1540 1920 1540 {lab=vss}
N 1920 1540 2040 1540 {lab=vss}
N 2040 1540 2160 1540 {lab=vss}
N 2160 1540 2280 1540 {lab=vss}
N 2280 1540 2400 1540 {lab=vss}
N 2400 1540 2520 1540 {lab=vss}
N 2520 1540 2640 1540 {lab=vss}
N 2880 1170 2880 1120 {lab=cz}
N 2880 1230 2880 1260 {lab=vout}
N 2590 1160 2680 1160 {lab=nl}
N 2680 1160 2680 1030 {lab=nl}
N 2680 1030 2880 1030 {lab=nl}
N 2880 1030 2880 1060 {lab=nl}
N 2640 1260 2880 1260 {lab=vout}
N 2880 1260 3080 1260 {lab=vout}
C {lab_pin.sym} 3630 360 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 360 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 560 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4100 530 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 470 0 1 {name=l6 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 220 1300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1300 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l11 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 110 1500 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 1290 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 1500 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 40 1020 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1540 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2880 1140 0 0 {name=w1 sig_type=std_logic lab=cz}
C {lab_wire.sym} 2240 300 0 0 {name=w2 sig_type=std_logic lab=nd}
C {lab_wire.sym} 1930 1160 0 0 {name=w3 sig_type=std_logic lab=nl}
C {lab_wire.sym} 600 1240 0 0 {name=w4 sig_type=std_logic lab=nr}
C {lab_wire.sym} 2190 260 0 0 {name=w5 sig_type=std_logic lab=prep}
C {lab_wire.sym} 260 1360 0 0 {name=w6 sig_type=std_logic lab=sa1}
C {lab_wire.sym} 420 1360 0 0 {name=w7 sig_type=std_logic lab=sa2}
C {lab_wire.sym} 780 1360 0 0 {name=w8 sig_type=std_logic lab=sb2}
C {lab_wire.sym} 940 1360 0 0 {name=w9 sig_type=std_logic lab=sb1}
T {l=8u: 1.25 uA unit} 20 530 0 0 0.2 0.2 {}
T {feeds the replica mirror} 320 530 0 0 0.2 0.2 {}
T {6 to 17 as in lift_input: I_rep 3.8 uA} 470 40 0 0 0.2 0.2 {}
T {l=4u: copies of lift_input} 1230 40 0 0 0.2 0.2 {}
T {unit state device} 3510 605 0 0 0.2 0.2 {}
T {dominant pole of the replica loop} 3650 375 0 0 0.2 0.2 {}
T {weak inversion: nd above vrep} 3950 445 0 0 0.2 0.2 {}
T {follower current} 3950 605 0 0 0.2 0.2 {}
T {w=16u: low vgs at the v2 trough} -30 1240 0 0 0.2 0.2 {}
T {1.25 uA unit tails} 140 1560 0 0 0.2 0.2 {}
T {mirror load, density of the gain stage} 140 960 0 0 0.2 0.2 {}
T {12 x 1.25 uA} 1260 940 0 0 0.2 0.2 {}
T {sink of the gain stage} 1260 1580 0 0 0.2 0.2 {}
T {l=40u: zero in the lhp, margin at fast} 3030 1195 0 0 0.2 0.2 {}
T {miller compensation} 2980 1055 0 0 0.2 0.2 {}
T {l=25.5u: 70k, pairs linear over the tone and offset} 300 1590 0 0 0.2 0.2 {}
