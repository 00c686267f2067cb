v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -410 320 -370 {lab=vss}
N 320 -410 480 -410 {lab=vss}
N 320 -310 320 -290 {lab=vss}
N 320 -290 320 -270 {lab=vss}
N 320 -210 320 -180 {lab=vss}
N 320 -180 480 -180 {lab=vss}
N 180 -340 240 -340 {lab=vss}
N 240 -340 280 -340 {lab=vss}
N 240 -240 280 -240 {lab=vss}
N 240 -340 240 -240 {lab=vss}
N 320 -340 440 -340 {lab=vss}
N 320 -240 440 -240 {lab=vss}
N 440 -340 440 -290 {lab=vss}
N 440 -290 440 -240 {lab=vss}
N 480 -410 480 -240 {lab=vss}
N 480 -240 480 -180 {lab=vss}
N 440 -240 480 -240 {lab=vss}
N 180 -340 180 -180 {lab=vss}
N 180 -180 320 -180 {lab=vss}
N 320 -290 440 -290 {lab=vss}
C {iopin.sym} 480 -180 0 0 {name=p1 lab=vss}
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
