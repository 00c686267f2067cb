v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -410 320 -370 {lab=d}
N 320 -410 480 -410 {lab=d}
N 320 -310 320 -270 {lab=n1}
N 320 -210 320 -180 {lab=s}
N 320 -180 480 -180 {lab=s}
N 180 -340 240 -340 {lab=g}
N 240 -340 280 -340 {lab=g}
N 240 -240 280 -240 {lab=g}
N 240 -340 240 -240 {lab=g}
N 320 -340 440 -340 {lab=b}
N 320 -240 440 -240 {lab=b}
N 440 -340 440 -240 {lab=b}
N 440 -240 480 -240 {lab=b}
C {ipin.sym} 180 -340 0 0 {name=p1 lab=g}
C {iopin.sym} 480 -410 0 0 {name=p2 lab=d}
C {iopin.sym} 480 -180 0 0 {name=p3 lab=s}
C {iopin.sym} 480 -240 0 0 {name=p4 lab=b}
C {lab_wire.sym} 320 -285 0 1 {name=p5 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=M1
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=M2
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
