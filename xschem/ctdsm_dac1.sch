v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {units} -40 -540 0 0 0.4 0.4 {}
T {reference} -40 -260 0 0 0.4 0.4 {}
T {dummy rows} 720 -260 0 0 0.4 0.4 {}
T {dummy columns} -40 120 0 0 0.4 0.4 {}
N -80 -430 -110 -430 {lab=d0}
N -80 -410 -110 -410 {lab=db0}
N -80 -390 -110 -390 {lab=ibias}
N -80 -370 -110 -370 {lab=vh}
N 80 -430 110 -430 {lab=outp}
N 80 -410 110 -410 {lab=outn}
N 280 -430 250 -430 {lab=d1}
N 280 -410 250 -410 {lab=db1}
N 280 -390 250 -390 {lab=ibias}
N 280 -370 250 -370 {lab=vh}
N 440 -430 470 -430 {lab=outp}
N 440 -410 470 -410 {lab=outn}
N 640 -430 610 -430 {lab=d2}
N 640 -410 610 -410 {lab=db2}
N 640 -390 610 -390 {lab=ibias}
N 640 -370 610 -370 {lab=vh}
N 800 -430 830 -430 {lab=outp}
N 800 -410 830 -410 {lab=outn}
N 1000 -430 970 -430 {lab=d3}
N 1000 -410 970 -410 {lab=db3}
N 1000 -390 970 -390 {lab=ibias}
N 1000 -370 970 -370 {lab=vh}
N 1160 -430 1190 -430 {lab=outp}
N 1160 -410 1190 -410 {lab=outn}
N 1360 -430 1330 -430 {lab=d4}
N 1360 -410 1330 -410 {lab=db4}
N 1360 -390 1330 -390 {lab=ibias}
N 1360 -370 1330 -370 {lab=vh}
N 1520 -430 1550 -430 {lab=outp}
N 1520 -410 1550 -410 {lab=outn}
N 1720 -430 1690 -430 {lab=d5}
N 1720 -410 1690 -410 {lab=db5}
N 1720 -390 1690 -390 {lab=ibias}
N 1720 -370 1690 -370 {lab=vh}
N 1880 -430 1910 -430 {lab=outp}
N 1880 -410 1910 -410 {lab=outn}
N 2080 -430 2050 -430 {lab=d6}
N 2080 -410 2050 -410 {lab=db6}
N 2080 -390 2050 -390 {lab=ibias}
N 2080 -370 2050 -370 {lab=vh}
N 2240 -430 2270 -430 {lab=outp}
N 2240 -410 2270 -410 {lab=outn}
N 2440 -430 2410 -430 {lab=d7}
N 2440 -410 2410 -410 {lab=db7}
N 2440 -390 2410 -390 {lab=ibias}
N 2440 -370 2410 -370 {lab=vh}
N 2600 -430 2630 -430 {lab=outp}
N 2600 -410 2630 -410 {lab=outn}
N 80 -180 80 -200 {lab=ibias}
N 20 -100 0 -100 {lab=ibias}
N 0 -100 0 -200 {lab=ibias}
N 80 -20 80 0 {lab=vss}
N 140 -100 170 -100 {lab=vss}
N 170 -100 170 0 {lab=vss}
N 360 -180 360 -200 {lab=ibias}
N 300 -100 280 -100 {lab=ibias}
N 280 -100 280 -200 {lab=ibias}
N 360 -20 360 0 {lab=vss}
N 420 -100 450 -100 {lab=vss}
N 450 -100 450 0 {lab=vss}
N -40 -200 0 -200 {lab=ibias}
N 0 -200 80 -200 {lab=ibias}
N 80 -200 280 -200 {lab=ibias}
N 280 -200 360 -200 {lab=ibias}
N -40 0 80 0 {lab=vss}
N 80 0 170 0 {lab=vss}
N 170 0 360 0 {lab=vss}
N 360 0 450 0 {lab=vss}
N 840 -20 840 0 {lab=vss}
N 930 -100 930 0 {lab=vss}
N 1120 -20 1120 0 {lab=vss}
N 1210 -100 1210 0 {lab=vss}
N 1400 -20 1400 0 {lab=vss}
N 1490 -100 1490 0 {lab=vss}
N 1680 -20 1680 0 {lab=vss}
N 1770 -100 1770 0 {lab=vss}
N 1960 -20 1960 0 {lab=vss}
N 2050 -100 2050 0 {lab=vss}
N 2240 -20 2240 0 {lab=vss}
N 2330 -100 2330 0 {lab=vss}
N 720 0 840 0 {lab=vss}
N 840 0 930 0 {lab=vss}
N 930 0 1120 0 {lab=vss}
N 1120 0 1210 0 {lab=vss}
N 1210 0 1400 0 {lab=vss}
N 1400 0 1490 0 {lab=vss}
N 1490 0 1680 0 {lab=vss}
N 1680 0 1770 0 {lab=vss}
N 1770 0 1960 0 {lab=vss}
N 1960 0 2050 0 {lab=vss}
N 2050 0 2240 0 {lab=vss}
N 2240 0 2330 0 {lab=vss}
N 100 230 100 200 {lab=vss}
N 60 260 40 260 {lab=vss}
N 40 260 40 200 {lab=vss}
N 100 290 100 320 {lab=vss}
N 100 260 200 260 {lab=vss}
N 200 260 200 320 {lab=vss}
N 300 230 300 200 {lab=vss}
N 260 260 240 260 {lab=vss}
N 240 260 240 200 {lab=vss}
N 300 290 300 320 {lab=vss}
N 300 260 400 260 {lab=vss}
N 400 260 400 320 {lab=vss}
N 500 230 500 200 {lab=vss}
N 460 260 440 260 {lab=vss}
N 440 260 440 200 {lab=vss}
N 500 290 500 320 {lab=vss}
N 500 260 600 260 {lab=vss}
N 600 260 600 320 {lab=vss}
N 700 230 700 200 {lab=vss}
N 660 260 640 260 {lab=vss}
N 640 260 640 200 {lab=vss}
N 700 290 700 320 {lab=vss}
N 700 260 800 260 {lab=vss}
N 800 260 800 320 {lab=vss}
N 900 230 900 200 {lab=vss}
N 860 260 840 260 {lab=vss}
N 840 260 840 200 {lab=vss}
N 900 290 900 320 {lab=vss}
N 900 260 1000 260 {lab=vss}
N 1000 260 1000 320 {lab=vss}
N 1100 230 1100 200 {lab=vss}
N 1060 260 1040 260 {lab=vss}
N 1040 260 1040 200 {lab=vss}
N 1100 290 1100 320 {lab=vss}
N 1100 260 1200 260 {lab=vss}
N 1200 260 1200 320 {lab=vss}
N 1300 230 1300 200 {lab=vss}
N 1260 260 1240 260 {lab=vss}
N 1240 260 1240 200 {lab=vss}
N 1300 290 1300 320 {lab=vss}
N 1300 260 1400 260 {lab=vss}
N 1400 260 1400 320 {lab=vss}
N 1500 230 1500 200 {lab=vss}
N 1460 260 1440 260 {lab=vss}
N 1440 260 1440 200 {lab=vss}
N 1500 290 1500 320 {lab=vss}
N 1500 260 1600 260 {lab=vss}
N 1600 260 1600 320 {lab=vss}
N -40 200 40 200 {lab=vss}
N 40 200 100 200 {lab=vss}
N 100 200 240 200 {lab=vss}
N 240 200 300 200 {lab=vss}
N 300 200 440 200 {lab=vss}
N 440 200 500 200 {lab=vss}
N 500 200 640 200 {lab=vss}
N 640 200 700 200 {lab=vss}
N 700 200 840 200 {lab=vss}
N 840 200 900 200 {lab=vss}
N 900 200 1040 200 {lab=vss}
N 1040 200 1100 200 {lab=vss}
N 1100 200 1240 200 {lab=vss}
N 1240 200 1300 200 {lab=vss}
N 1300 200 1440 200 {lab=vss}
N 1440 200 1500 200 {lab=vss}
N -40 320 100 320 {lab=vss}
N 100 320 200 320 {lab=vss}
N 200 320 300 320 {lab=vss}
N 300 320 400 320 {lab=vss}
N 400 320 500 320 {lab=vss}
N 500 320 600 320 {lab=vss}
N 600 320 700 320 {lab=vss}
N 700 320 800 320 {lab=vss}
N 800 320 900 320 {lab=vss}
N 900 320 1000 320 {lab=vss}
N 1000 320 1100 320 {lab=vss}
N 1100 320 1200 320 {lab=vss}
N 1200 320 1300 320 {lab=vss}
N 1300 320 1400 320 {lab=vss}
N 1400 320 1500 320 {lab=vss}
N 1500 320 1600 320 {lab=vss}
N 100 450 100 420 {lab=vss}
N 60 480 40 480 {lab=vss}
N 40 480 40 420 {lab=vss}
N 100 510 100 540 {lab=vss}
N 100 480 200 480 {lab=vss}
N 200 480 200 540 {lab=vss}
N 300 450 300 420 {lab=vss}
N 260 480 240 480 {lab=vss}
N 240 480 240 420 {lab=vss}
N 300 510 300 540 {lab=vss}
N 300 480 400 480 {lab=vss}
N 400 480 400 540 {lab=vss}
N 500 450 500 420 {lab=vss}
N 460 480 440 480 {lab=vss}
N 440 480 440 420 {lab=vss}
N 500 510 500 540 {lab=vss}
N 500 480 600 480 {lab=vss}
N 600 480 600 540 {lab=vss}
N 700 450 700 420 {lab=vss}
N 660 480 640 480 {lab=vss}
N 640 480 640 420 {lab=vss}
N 700 510 700 540 {lab=vss}
N 700 480 800 480 {lab=vss}
N 800 480 800 540 {lab=vss}
N 900 450 900 420 {lab=vss}
N 860 480 840 480 {lab=vss}
N 840 480 840 420 {lab=vss}
N 900 510 900 540 {lab=vss}
N 900 480 1000 480 {lab=vss}
N 1000 480 1000 540 {lab=vss}
N 1100 450 1100 420 {lab=vss}
N 1060 480 1040 480 {lab=vss}
N 1040 480 1040 420 {lab=vss}
N 1100 510 1100 540 {lab=vss}
N 1100 480 1200 480 {lab=vss}
N 1200 480 1200 540 {lab=vss}
N 1300 450 1300 420 {lab=vss}
N 1260 480 1240 480 {lab=vss}
N 1240 480 1240 420 {lab=vss}
N 1300 510 1300 540 {lab=vss}
N 1300 480 1400 480 {lab=vss}
N 1400 480 1400 540 {lab=vss}
N 1500 450 1500 420 {lab=vss}
N 1460 480 1440 480 {lab=vss}
N 1440 480 1440 420 {lab=vss}
N 1500 510 1500 540 {lab=vss}
N 1500 480 1600 480 {lab=vss}
N 1600 480 1600 540 {lab=vss}
N -40 420 40 420 {lab=vss}
N 40 420 100 420 {lab=vss}
N 100 420 240 420 {lab=vss}
N 240 420 300 420 {lab=vss}
N 300 420 440 420 {lab=vss}
N 440 420 500 420 {lab=vss}
N 500 420 640 420 {lab=vss}
N 640 420 700 420 {lab=vss}
N 700 420 840 420 {lab=vss}
N 840 420 900 420 {lab=vss}
N 900 420 1040 420 {lab=vss}
N 1040 420 1100 420 {lab=vss}
N 1100 420 1240 420 {lab=vss}
N 1240 420 1300 420 {lab=vss}
N 1300 420 1440 420 {lab=vss}
N 1440 420 1500 420 {lab=vss}
N -40 540 100 540 {lab=vss}
N 100 540 200 540 {lab=vss}
N 200 540 300 540 {lab=vss}
N 300 540 400 540 {lab=vss}
N 400 540 500 540 {lab=vss}
N 500 540 600 540 {lab=vss}
N 600 540 700 540 {lab=vss}
N 700 540 800 540 {lab=vss}
N 800 540 900 540 {lab=vss}
N 900 540 1000 540 {lab=vss}
N 1000 540 1100 540 {lab=vss}
N 1100 540 1200 540 {lab=vss}
N 1200 540 1300 540 {lab=vss}
N 1300 540 1400 540 {lab=vss}
N 1400 540 1500 540 {lab=vss}
N 1500 540 1600 540 {lab=vss}
C {ipin.sym} -200 -1100 0 0 {name=p1 lab=ibias}
C {ipin.sym} -200 -1070 0 0 {name=p2 lab=d0}
C {ipin.sym} -200 -1040 0 0 {name=p3 lab=d1}
C {ipin.sym} -200 -1010 0 0 {name=p4 lab=d2}
C {ipin.sym} -200 -980 0 0 {name=p5 lab=d3}
C {ipin.sym} -200 -950 0 0 {name=p6 lab=d4}
C {ipin.sym} -200 -920 0 0 {name=p7 lab=d5}
C {ipin.sym} -200 -890 0 0 {name=p8 lab=d6}
C {ipin.sym} -200 -860 0 0 {name=p9 lab=d7}
C {ipin.sym} -200 -830 0 0 {name=p10 lab=db0}
C {ipin.sym} -200 -800 0 0 {name=p11 lab=db1}
C {ipin.sym} -200 -770 0 0 {name=p12 lab=db2}
C {ipin.sym} -200 -740 0 0 {name=p13 lab=db3}
C {ipin.sym} -200 -710 0 0 {name=p14 lab=db4}
C {ipin.sym} -200 -680 0 0 {name=p15 lab=db5}
C {ipin.sym} -200 -650 0 0 {name=p16 lab=db6}
C {ipin.sym} -200 -620 0 0 {name=p17 lab=db7}
C {opin.sym} -140 -1100 0 0 {name=p18 lab=outp}
C {opin.sym} -140 -1070 0 0 {name=p19 lab=outn}
C {iopin.sym} -140 -1040 0 0 {name=p20 lab=vss}
C {ipin.sym} -200 -590 0 0 {name=p80 lab=vh}
C {ipin.sym} -200 -560 0 0 {name=p81 lab=vc}
C {lab_pin.sym} -110 -430 0 0 {name=p21 sig_type=std_logic lab=d0}
C {lab_pin.sym} -110 -410 0 0 {name=p22 sig_type=std_logic lab=db0}
C {lab_pin.sym} -110 -390 0 0 {name=p23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -110 -370 0 0 {name=p24 sig_type=std_logic lab=vh}
C {lab_pin.sym} 110 -430 0 1 {name=p25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 110 -410 0 1 {name=p26 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 0 -400 0 0 {name=XU0}
C {lab_pin.sym} 250 -430 0 0 {name=p27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 250 -410 0 0 {name=p28 sig_type=std_logic lab=db1}
C {lab_pin.sym} 250 -390 0 0 {name=p29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 250 -370 0 0 {name=p30 sig_type=std_logic lab=vh}
C {lab_pin.sym} 470 -430 0 1 {name=p31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 470 -410 0 1 {name=p32 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 360 -400 0 0 {name=XU1}
C {lab_pin.sym} 610 -430 0 0 {name=p33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 610 -410 0 0 {name=p34 sig_type=std_logic lab=db2}
C {lab_pin.sym} 610 -390 0 0 {name=p35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 610 -370 0 0 {name=p36 sig_type=std_logic lab=vh}
C {lab_pin.sym} 830 -430 0 1 {name=p37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 830 -410 0 1 {name=p38 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 720 -400 0 0 {name=XU2}
C {lab_pin.sym} 970 -430 0 0 {name=p39 sig_type=std_logic lab=d3}
C {lab_pin.sym} 970 -410 0 0 {name=p40 sig_type=std_logic lab=db3}
C {lab_pin.sym} 970 -390 0 0 {name=p41 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 970 -370 0 0 {name=p42 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1190 -430 0 1 {name=p43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1190 -410 0 1 {name=p44 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 1080 -400 0 0 {name=XU3}
C {lab_pin.sym} 1330 -430 0 0 {name=p45 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1330 -410 0 0 {name=p46 sig_type=std_logic lab=db4}
C {lab_pin.sym} 1330 -390 0 0 {name=p47 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1330 -370 0 0 {name=p48 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1550 -430 0 1 {name=p49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1550 -410 0 1 {name=p50 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 1440 -400 0 0 {name=XU4}
C {lab_pin.sym} 1690 -430 0 0 {name=p51 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1690 -410 0 0 {name=p52 sig_type=std_logic lab=db5}
C {lab_pin.sym} 1690 -390 0 0 {name=p53 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1690 -370 0 0 {name=p54 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1910 -430 0 1 {name=p55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1910 -410 0 1 {name=p56 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 1800 -400 0 0 {name=XU5}
C {lab_pin.sym} 2050 -430 0 0 {name=p57 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2050 -410 0 0 {name=p58 sig_type=std_logic lab=db6}
C {lab_pin.sym} 2050 -390 0 0 {name=p59 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2050 -370 0 0 {name=p60 sig_type=std_logic lab=vh}
C {lab_pin.sym} 2270 -430 0 1 {name=p61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2270 -410 0 1 {name=p62 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 2160 -400 0 0 {name=XU6}
C {lab_pin.sym} 2410 -430 0 0 {name=p63 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2410 -410 0 0 {name=p64 sig_type=std_logic lab=db7}
C {lab_pin.sym} 2410 -390 0 0 {name=p65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2410 -370 0 0 {name=p66 sig_type=std_logic lab=vh}
C {lab_pin.sym} 2630 -430 0 1 {name=p67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2630 -410 0 1 {name=p68 sig_type=std_logic lab=outn}
C {ctdsm_dac_unit.sym} 2520 -400 0 0 {name=XU7}
C {ctdsm_dac_segment.sym} 80 -100 0 0 {name=XR0 w=40u l=8u}
C {ctdsm_dac_segment.sym} 360 -100 0 0 {name=XR1 w=40u l=8u}
C {lab_pin.sym} -40 -200 0 0 {name=p69 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=p70 sig_type=std_logic lab=vss}
C {ctdsm_dac_dummy.sym} 840 -100 0 0 {name=XDR0 w=40u l=8u}
C {ctdsm_dac_dummy.sym} 1120 -100 0 0 {name=XDR1 w=40u l=8u}
C {ctdsm_dac_dummy.sym} 1400 -100 0 0 {name=XDR2 w=40u l=8u}
C {ctdsm_dac_dummy.sym} 1680 -100 0 0 {name=XDR3 w=40u l=8u}
C {ctdsm_dac_dummy.sym} 1960 -100 0 0 {name=XDR4 w=40u l=8u}
C {ctdsm_dac_dummy.sym} 2240 -100 0 0 {name=XDR5 w=40u l=8u}
C {lab_pin.sym} 720 0 0 0 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 260 0 0 {name=MD0
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=MD1
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 0 {name=MD2
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MD3
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=MD4
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MD5
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MD6
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 260 0 0 {name=MD7
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 200 0 0 {name=p73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 320 0 0 {name=p74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 480 0 0 {name=MD8
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 480 0 0 {name=MD9
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MD10
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 480 0 0 {name=MD11
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 0 {name=MD12
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=MD13
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MD14
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 480 0 0 {name=MD15
l=8u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 420 0 0 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 540 0 0 {name=p76 sig_type=std_logic lab=vss}
N -80 -350 -110 -350 {lab=vc}
C {lab_pin.sym} -110 -350 0 0 {name=p90 sig_type=std_logic lab=vc}
N 280 -350 250 -350 {lab=vc}
C {lab_pin.sym} 250 -350 0 0 {name=p91 sig_type=std_logic lab=vc}
N 640 -350 610 -350 {lab=vc}
C {lab_pin.sym} 610 -350 0 0 {name=p92 sig_type=std_logic lab=vc}
N 1000 -350 970 -350 {lab=vc}
C {lab_pin.sym} 970 -350 0 0 {name=p93 sig_type=std_logic lab=vc}
N 1360 -350 1330 -350 {lab=vc}
C {lab_pin.sym} 1330 -350 0 0 {name=p94 sig_type=std_logic lab=vc}
N 1720 -350 1690 -350 {lab=vc}
C {lab_pin.sym} 1690 -350 0 0 {name=p95 sig_type=std_logic lab=vc}
N 2080 -350 2050 -350 {lab=vc}
C {lab_pin.sym} 2050 -350 0 0 {name=p96 sig_type=std_logic lab=vc}
N 2440 -350 2410 -350 {lab=vc}
C {lab_pin.sym} 2410 -350 0 0 {name=p97 sig_type=std_logic lab=vc}
N -80 -330 -110 -330 {lab=vss}
C {lab_pin.sym} -110 -330 0 0 {name=p110 sig_type=std_logic lab=vss}
N 280 -330 250 -330 {lab=vss}
C {lab_pin.sym} 250 -330 0 0 {name=p111 sig_type=std_logic lab=vss}
N 640 -330 610 -330 {lab=vss}
C {lab_pin.sym} 610 -330 0 0 {name=p112 sig_type=std_logic lab=vss}
N 1000 -330 970 -330 {lab=vss}
C {lab_pin.sym} 970 -330 0 0 {name=p113 sig_type=std_logic lab=vss}
N 1360 -330 1330 -330 {lab=vss}
C {lab_pin.sym} 1330 -330 0 0 {name=p114 sig_type=std_logic lab=vss}
N 1720 -330 1690 -330 {lab=vss}
C {lab_pin.sym} 1690 -330 0 0 {name=p115 sig_type=std_logic lab=vss}
N 2080 -330 2050 -330 {lab=vss}
C {lab_pin.sym} 2050 -330 0 0 {name=p116 sig_type=std_logic lab=vss}
N 2440 -330 2410 -330 {lab=vss}
C {lab_pin.sym} 2410 -330 0 0 {name=p117 sig_type=std_logic lab=vss}
