v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -410 320 -370 {lab=vss}
N 320 -410 480 -410 {lab=vss}
N 320 -310 320 -270 {lab=vss}
N 320 -210 320 -170 {lab=vss}
N 320 -110 320 -70 {lab=vss}
N 320 -10 320 20 {lab=vss}
N 320 20 480 20 {lab=vss}
N 180 -340 240 -340 {lab=vss}
N 240 -340 280 -340 {lab=vss}
N 240 -240 280 -240 {lab=vss}
N 240 -140 280 -140 {lab=vss}
N 240 -40 280 -40 {lab=vss}
N 240 -340 240 -240 {lab=vss}
N 240 -240 240 -140 {lab=vss}
N 240 -140 240 -40 {lab=vss}
N 320 -340 440 -340 {lab=vss}
N 320 -240 440 -240 {lab=vss}
N 320 -140 440 -140 {lab=vss}
N 320 -40 440 -40 {lab=vss}
N 440 -340 440 -240 {lab=vss}
N 440 -240 440 -140 {lab=vss}
N 440 -140 440 -40 {lab=vss}
N 440 -40 480 -40 {lab=vss}
N 480 -410 480 20 {lab=vss}
N 180 -340 180 20 {lab=vss}
N 180 20 320 20 {lab=vss}
N 320 -270 440 -270 {lab=vss}
N 320 -170 440 -170 {lab=vss}
N 320 -70 440 -70 {lab=vss}
C {iopin.sym} 480 20 0 0 {name=p1 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M3
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=M4
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
