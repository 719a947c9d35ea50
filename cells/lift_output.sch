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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=Ma1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1300 0 0 {name=Ma2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=Mb1 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=Mb2 w=16u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=Mta w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=Mtb w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1100 0 1 {name=Ml1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1100 0 0 {name=Ml2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 2880 1200 2 1 {name=Rz w=0.5e-6 l=10e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2880 1090 2 1 {name=Cc model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {capa.sym} 1080 1260 0 0 {name=Cw_nl m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 220 1330 220 1360 {lab=ta}
N 220 1270 220 1200 {lab=nl}
N 460 1330 460 1360 {lab=ta}
N 460 1270 460 1240 {lab=nr}
N 740 1330 740 1360 {lab=tb}
N 740 1270 740 1240 {lab=nr}
N 980 1330 980 1360 {lab=tb}
N 980 1270 980 1200 {lab=nl}
N -40 1300 180 1300 {lab=v2}
N 220 1360 340 1360 {lab=ta}
N 340 1360 460 1360 {lab=ta}
N 740 1360 860 1360 {lab=tb}
N 860 1360 980 1360 {lab=tb}
N 340 1440 340 1470 {lab=vss}
N 340 1410 340 1360 {lab=ta}
N 340 1470 340 1540 {lab=vss}
N 860 1440 860 1470 {lab=vss}
N 860 1410 860 1360 {lab=tb}
N 860 1470 860 1540 {lab=vss}
N 220 1200 520 1200 {lab=nl}
N 520 1200 980 1200 {lab=nl}
N 460 1240 680 1240 {lab=nr}
N 680 1240 740 1240 {lab=nr}
N 520 1100 520 1070 {lab=vdd}
N 680 1100 680 1070 {lab=vdd}
N 560 1100 600 1100 {lab=nr}
N 600 1100 640 1100 {lab=nr}
N 600 1100 600 1160 {lab=nr}
N 600 1160 680 1160 {lab=nr}
N 680 1130 680 1160 {lab=nr}
N 680 1160 680 1240 {lab=nr}
N 520 1130 520 1200 {lab=nl}
N 520 1070 520 1020 {lab=vdd}
N 680 1070 680 1020 {lab=vdd}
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
N 40 1020 520 1020 {lab=vdd}
N 520 1020 680 1020 {lab=vdd}
N 680 1020 1320 1020 {lab=vdd}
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
N 100 1540 340 1540 {lab=vss}
N 340 1540 860 1540 {lab=vss}
N 860 1540 1320 1540 {lab=vss}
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
C {lab_pin.sym} 220 1300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1300 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l11 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 300 1440 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 1440 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 1290 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 1500 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 40 1020 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1540 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2880 1140 0 0 {name=w1 sig_type=std_logic lab=cz}
C {lab_wire.sym} 1930 1160 0 0 {name=w3 sig_type=std_logic lab=nl}
C {lab_wire.sym} 600 1240 0 0 {name=w4 sig_type=std_logic lab=nr}
C {lab_wire.sym} 340 1360 0 0 {name=w6 sig_type=std_logic lab=ta}
C {lab_wire.sym} 860 1360 0 0 {name=w7 sig_type=std_logic lab=tb}
T {w=16u: low vgs at the v2 trough} -30 1240 0 0 0.2 0.2 {}
T {1.25 uA tails} 350 1485 0 0 0.2 0.2 {}
T {mirror load, density of the gain stage} 340 1050 0 0 0.2 0.2 {}
T {12 x 1.25 uA} 1260 940 0 0 0.2 0.2 {}
T {sink of the gain stage} 1260 1580 0 0 0.2 0.2 {}
T {nulling zero} 3030 1195 0 0 0.2 0.2 {}
T {miller compensation} 2980 1055 0 0 0.2 0.2 {}
T {state replica and its Vov0 reference, the same circuit as lift_input's} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mbias0 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l21 sig_type=std_logic lab=vss}
T {unit 1.25 uA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=Mvfeed l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l22 sig_type=std_logic lab=pv}
C {lab_pin.sym} 300 300 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 330 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=Mvdiode l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l27 sig_type=std_logic lab=pv}
C {lab_pin.sym} 660 330 0 1 {name=l28 sig_type=std_logic lab=pv}
C {lab_pin.sym} 660 300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=Mvsrc l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 300 0 0 {name=l31 sig_type=std_logic lab=pv}
C {lab_pin.sym} 980 330 0 1 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {1.25 uA into the level shift} 1000 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 300 0 0 {name=Mpref l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l40 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1900 300 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1940 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 300 0 1 {name=l43 sig_type=std_logic lab=vss}
T {state unit at VT + Vov0} 1960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 300 0 0 {name=Mprep0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l45 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2260 330 0 1 {name=l46 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2260 300 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {1:1 to the replica, wide for headroom at nd} 2280 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 300 0 0 {name=Mprep1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 270 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 300 0 0 {name=l49 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2580 330 0 1 {name=l50 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2580 300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 300 0 0 {name=Mrep0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 270 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 300 0 0 {name=l53 sig_type=std_logic lab=prep}
C {lab_pin.sym} 2900 330 0 1 {name=l54 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2900 300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=Mrep1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l57 sig_type=std_logic lab=prep}
C {lab_pin.sym} 3220 330 0 1 {name=l58 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3220 300 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=Mrep l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 620 0 0 {name=l61 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 650 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l63 sig_type=std_logic lab=vss}
T {unit state device} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 620 0 0 {name=Mfol l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 590 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 620 0 0 {name=l65 sig_type=std_logic lab=nd}
C {lab_pin.sym} 340 650 0 1 {name=l66 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 340 620 0 1 {name=l67 sig_type=std_logic lab=vss}
T {weak inversion: nd above vrep} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 620 0 0 {name=Mfolsink l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 590 0 1 {name=l68 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 620 620 0 0 {name=l69 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 650 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 620 0 1 {name=l71 sig_type=std_logic lab=vss}
T {follower current} 680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 620 0 0 {name=Cnd model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 590 0 1 {name=l72 sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 650 0 1 {name=l73 sig_type=std_logic lab=vss}
T {dominant pole of the replica loop} 1000 660 0 0 0.2 0.2 {}
C {capa.sym} 1280 620 0 0 {name=Cw_nd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 590 0 1 {name=l74 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1280 650 0 1 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 1600 620 0 0 {name=Cw_vrep m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 590 0 1 {name=l76 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1600 650 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=Rvov1 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 -370 0 1 {name=l79 sig_type=std_logic lab=nr1}
T {eight segments, 0.27 V at 1.25 uA} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -400 0 0 {name=Rvov2 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -430 0 1 {name=l80 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 320 -370 0 1 {name=l81 sig_type=std_logic lab=nr2}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=Rvov3 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 1 {name=l82 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 640 -370 0 1 {name=l83 sig_type=std_logic lab=nr3}
C {sg13g2_pr/rppd.sym} 960 -400 0 0 {name=Rvov4 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -430 0 1 {name=l84 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 960 -370 0 1 {name=l85 sig_type=std_logic lab=nr4}
C {sg13g2_pr/rppd.sym} 1280 -400 0 0 {name=Rvov5 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -430 0 1 {name=l86 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 1280 -370 0 1 {name=l87 sig_type=std_logic lab=nr5}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=Rvov6 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 1 {name=l88 sig_type=std_logic lab=nr5}
C {lab_pin.sym} 1600 -370 0 1 {name=l89 sig_type=std_logic lab=nr6}
C {sg13g2_pr/rppd.sym} 1920 -400 0 0 {name=Rvov7 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -430 0 1 {name=l90 sig_type=std_logic lab=nr6}
C {lab_pin.sym} 1920 -370 0 1 {name=l91 sig_type=std_logic lab=nr7}
C {sg13g2_pr/rppd.sym} 2240 -400 0 0 {name=Rvov8 w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -430 0 1 {name=l92 sig_type=std_logic lab=nr7}
C {lab_pin.sym} 2240 -370 0 1 {name=l93 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=Mva1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l94 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 -140 0 0 {name=l95 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 -110 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l97 sig_type=std_logic lab=vss}
T {16 state units in parallel: near VT at 1.25 uA} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -140 0 0 {name=Mva2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 1 {name=l98 sig_type=std_logic lab=na}
C {lab_pin.sym} 300 -140 0 0 {name=l99 sig_type=std_logic lab=na}
C {lab_pin.sym} 340 -110 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -140 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -140 0 0 {name=Mva3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 1 {name=l102 sig_type=std_logic lab=na}
C {lab_pin.sym} 620 -140 0 0 {name=l103 sig_type=std_logic lab=na}
C {lab_pin.sym} 660 -110 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -140 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -140 0 0 {name=Mva4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 1 {name=l106 sig_type=std_logic lab=na}
C {lab_pin.sym} 940 -140 0 0 {name=l107 sig_type=std_logic lab=na}
C {lab_pin.sym} 980 -110 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -140 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -140 0 0 {name=Mva5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l110 sig_type=std_logic lab=na}
C {lab_pin.sym} 1260 -140 0 0 {name=l111 sig_type=std_logic lab=na}
C {lab_pin.sym} 1300 -110 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -140 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 0 {name=Mva6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l114 sig_type=std_logic lab=na}
C {lab_pin.sym} 1580 -140 0 0 {name=l115 sig_type=std_logic lab=na}
C {lab_pin.sym} 1620 -110 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -140 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -140 0 0 {name=Mva7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -170 0 1 {name=l118 sig_type=std_logic lab=na}
C {lab_pin.sym} 1900 -140 0 0 {name=l119 sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 -110 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -140 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -140 0 0 {name=Mva8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -170 0 1 {name=l122 sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 -140 0 0 {name=l123 sig_type=std_logic lab=na}
C {lab_pin.sym} 2260 -110 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -140 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -140 0 0 {name=Mva9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -170 0 1 {name=l126 sig_type=std_logic lab=na}
C {lab_pin.sym} 2540 -140 0 0 {name=l127 sig_type=std_logic lab=na}
C {lab_pin.sym} 2580 -110 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -140 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -140 0 0 {name=Mva10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -170 0 1 {name=l130 sig_type=std_logic lab=na}
C {lab_pin.sym} 2860 -140 0 0 {name=l131 sig_type=std_logic lab=na}
C {lab_pin.sym} 2900 -110 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -140 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -140 0 0 {name=Mva11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 1 {name=l134 sig_type=std_logic lab=na}
C {lab_pin.sym} 3180 -140 0 0 {name=l135 sig_type=std_logic lab=na}
C {lab_pin.sym} 3220 -110 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -140 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -140 0 0 {name=Mva12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -170 0 1 {name=l138 sig_type=std_logic lab=na}
C {lab_pin.sym} 3500 -140 0 0 {name=l139 sig_type=std_logic lab=na}
C {lab_pin.sym} 3540 -110 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 -140 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -140 0 0 {name=Mva13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -170 0 1 {name=l142 sig_type=std_logic lab=na}
C {lab_pin.sym} 3820 -140 0 0 {name=l143 sig_type=std_logic lab=na}
C {lab_pin.sym} 3860 -110 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -140 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -140 0 0 {name=Mva14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -170 0 1 {name=l146 sig_type=std_logic lab=na}
C {lab_pin.sym} 4140 -140 0 0 {name=l147 sig_type=std_logic lab=na}
C {lab_pin.sym} 4180 -110 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -140 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -140 0 0 {name=Mva15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 -170 0 1 {name=l150 sig_type=std_logic lab=na}
C {lab_pin.sym} 4460 -140 0 0 {name=l151 sig_type=std_logic lab=na}
C {lab_pin.sym} 4500 -110 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -140 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -140 0 0 {name=Mva16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 1 {name=l154 sig_type=std_logic lab=na}
C {lab_pin.sym} 4780 -140 0 0 {name=l155 sig_type=std_logic lab=na}
C {lab_pin.sym} 4820 -110 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -140 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 300 0 0 {name=Mbias1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 270 0 1 {name=l158 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3500 300 0 0 {name=l159 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3540 330 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 300 0 1 {name=l161 sig_type=std_logic lab=vss}
T {second unit: ibias is 2.5 uA} 3560 340 0 0 0.2 0.2 {}
