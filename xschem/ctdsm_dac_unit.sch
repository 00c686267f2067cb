v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 250 -200 250 -240 {lab=outp}
N 450 -200 450 -240 {lab=outn}
N 210 -170 170 -170 {lab=d}
N 490 -170 530 -170 {lab=db}
N 250 -170 350 -170 {lab=vss}
N 350 -170 450 -170 {lab=vss}
N 250 -140 250 -110 {lab=u}
N 450 -140 450 -110 {lab=u}
N 250 -110 350 -110 {lab=u}
N 350 -110 450 -110 {lab=u}
N 350 -110 350 -80 {lab=u}
N 200 -80 350 -80 {lab=u}
N 350 -80 500 -80 {lab=u}
N 200 -80 200 -40 {lab=u}
N 500 -80 500 -40 {lab=u}
N 140 40 100 40 {lab=g}
N 440 40 400 40 {lab=g}
N 260 40 290 40 {lab=vss}
N 560 40 590 40 {lab=vss}
N 200 120 200 160 {lab=vss}
N 500 120 500 160 {lab=vss}
N 200 160 350 160 {lab=vss}
N 350 160 500 160 {lab=vss}
C {ipin.sym} 40 -420 0 0 {name=p1 lab=d}
C {ipin.sym} 40 -390 0 0 {name=p2 lab=db}
C {ipin.sym} 40 -360 0 0 {name=p3 lab=g}
C {opin.sym} 80 -420 0 0 {name=p4 lab=outp}
C {opin.sym} 80 -390 0 0 {name=p5 lab=outn}
C {iopin.sym} 80 -360 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 250 -240 0 0 {name=p7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 450 -240 0 1 {name=p8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 170 -170 0 0 {name=p9 sig_type=std_logic lab=d}
C {lab_pin.sym} 530 -170 0 1 {name=p10 sig_type=std_logic lab=db}
C {lab_pin.sym} 350 -170 0 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 -80 0 1 {name=p12 sig_type=std_logic lab=u}
C {lab_pin.sym} 100 40 0 0 {name=p13 sig_type=std_logic lab=g}
C {lab_pin.sym} 400 40 0 0 {name=p14 sig_type=std_logic lab=g}
C {lab_pin.sym} 290 40 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 590 40 0 1 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 160 0 1 {name=p17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -170 0 0 {name=M1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 -170 0 1 {name=M2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ctdsm_dac_segment.sym} 200 40 0 0 {name=XS0 w=8u l=8u}
C {ctdsm_dac_segment.sym} 500 40 0 0 {name=XS1 w=8u l=8u}
