v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segments, steering devices, output cascodes and keep-alive sinks} 140 -420 0 0 0.3 0.3 {}
T {switch drivers, supplied from vh} 1640 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -390 0 0 {name=p2 lab=db}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=g}
C {ipin.sym} -200 -330 0 0 {name=p4 lab=vh}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=vc}
C {opin.sym} -120 -420 0 0 {name=p6 lab=outp}
C {opin.sym} -120 -390 0 0 {name=p7 lab=outn}
C {iopin.sym} -120 -360 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -320 0 0 {name=M1
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -350 0 0 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -290 0 0 {name=p10 sig_type=std_logic lab=mp0}
C {lab_pin.sym} 140 -320 0 1 {name=p11 sig_type=std_logic lab=vc}
C {lab_pin.sym} 180 -320 0 0 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -320 0 1 {name=M2
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -350 0 1 {name=p13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 -290 0 1 {name=p14 sig_type=std_logic lab=mn0}
C {lab_pin.sym} 480 -320 0 0 {name=p15 sig_type=std_logic lab=vc}
C {lab_pin.sym} 440 -320 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=M3
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -230 0 0 {name=p17 sig_type=std_logic lab=mp0}
C {lab_pin.sym} 180 -170 0 0 {name=p18 sig_type=std_logic lab=u0}
C {lab_pin.sym} 140 -200 0 1 {name=p19 sig_type=std_logic lab=gp}
C {lab_pin.sym} 180 -200 0 0 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 1 {name=M4
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -230 0 1 {name=p21 sig_type=std_logic lab=mn0}
C {lab_pin.sym} 440 -170 0 1 {name=p22 sig_type=std_logic lab=u0}
C {lab_pin.sym} 480 -200 0 0 {name=p23 sig_type=std_logic lab=gn}
C {lab_pin.sym} 440 -200 0 1 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -200 0 0 {name=M5
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -230 0 0 {name=p25 sig_type=std_logic lab=mp0}
C {lab_pin.sym} 680 -170 0 0 {name=p26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -200 0 1 {name=p27 sig_type=std_logic lab=g}
C {lab_pin.sym} 680 -200 0 0 {name=p28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -80 0 0 {name=M6
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -110 0 0 {name=p29 sig_type=std_logic lab=mn0}
C {lab_pin.sym} 680 -50 0 0 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -80 0 1 {name=p31 sig_type=std_logic lab=g}
C {lab_pin.sym} 680 -80 0 0 {name=p32 sig_type=std_logic lab=vss}
C {ctdsm_dac_segment.sym} 310 20 0 0 {name=XS0 w=40u l=8u}
C {lab_pin.sym} 310 -60 0 0 {name=p33 sig_type=std_logic lab=u0}
C {lab_pin.sym} 250 20 0 0 {name=p34 sig_type=std_logic lab=g}
C {lab_pin.sym} 310 100 0 0 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 20 0 1 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -320 0 0 {name=M7
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -350 0 0 {name=p37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 -290 0 0 {name=p38 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 840 -320 0 1 {name=p39 sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 -320 0 0 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -320 0 1 {name=M8
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -350 0 1 {name=p41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 -290 0 1 {name=p42 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 1180 -320 0 0 {name=p43 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1140 -320 0 1 {name=p44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -200 0 0 {name=M9
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -230 0 0 {name=p45 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 880 -170 0 0 {name=p46 sig_type=std_logic lab=u1}
C {lab_pin.sym} 840 -200 0 1 {name=p47 sig_type=std_logic lab=gp}
C {lab_pin.sym} 880 -200 0 0 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -200 0 1 {name=M10
l=0.3u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -230 0 1 {name=p49 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 1140 -170 0 1 {name=p50 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1180 -200 0 0 {name=p51 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1140 -200 0 1 {name=p52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -200 0 0 {name=M11
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -230 0 0 {name=p53 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 1380 -170 0 0 {name=p54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -200 0 1 {name=p55 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 -200 0 0 {name=p56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -80 0 0 {name=M12
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -110 0 0 {name=p57 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 1380 -50 0 0 {name=p58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -80 0 1 {name=p59 sig_type=std_logic lab=g}
C {lab_pin.sym} 1380 -80 0 0 {name=p60 sig_type=std_logic lab=vss}
C {ctdsm_dac_segment.sym} 1010 20 0 0 {name=XS1 w=40u l=8u}
C {lab_pin.sym} 1010 -60 0 0 {name=p61 sig_type=std_logic lab=u1}
C {lab_pin.sym} 950 20 0 0 {name=p62 sig_type=std_logic lab=g}
C {lab_pin.sym} 1010 100 0 0 {name=p63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 20 0 1 {name=p64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -220 0 0 {name=M13
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -190 0 0 {name=p65 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1720 -250 0 0 {name=p66 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1680 -220 0 1 {name=p67 sig_type=std_logic lab=db}
C {lab_pin.sym} 1720 -220 0 0 {name=p68 sig_type=std_logic lab=vh}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -130 0 0 {name=p69 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1720 -70 0 0 {name=p70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -100 0 1 {name=p71 sig_type=std_logic lab=db}
C {lab_pin.sym} 1720 -100 0 0 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -220 0 0 {name=M15
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -190 0 0 {name=p73 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 -250 0 0 {name=p74 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1880 -220 0 1 {name=p75 sig_type=std_logic lab=d}
C {lab_pin.sym} 1920 -220 0 0 {name=p76 sig_type=std_logic lab=vh}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=M16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -130 0 0 {name=p77 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1920 -70 0 0 {name=p78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -100 0 1 {name=p79 sig_type=std_logic lab=d}
C {lab_pin.sym} 1920 -100 0 0 {name=p80 sig_type=std_logic lab=vss}
