v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
L 4 80 -180 100 -180 {}
L 4 80 -160 100 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=ibias dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=outp dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=outn dir=out}
B 5 -102.5 -142.5 -97.5 -137.5 {name=d0 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=d1 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=d2 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d3 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d4 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d5 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d6 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=d7 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=db0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=db1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=db2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=db3 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=db4 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=db5 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=db6 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=db7 dir=in}
B 5 97.5 137.5 102.5 142.5 {name=vh dir=in}
B 5 97.5 157.5 102.5 162.5 {name=vc dir=in}
B 5 97.5 177.5 102.5 182.5 {name=vss dir=inout}
T {ibias} -75 -186.25 0 0 0.2 0.2 {}
T {outp} 75 -186.25 0 1 0.2 0.2 {}
T {outn} 75 -166.25 0 1 0.2 0.2 {}
T {d0} -75 -146.25 0 0 0.2 0.2 {}
T {d1} -75 -126.25 0 0 0.2 0.2 {}
T {d2} -75 -106.25 0 0 0.2 0.2 {}
T {d3} -75 -86.25 0 0 0.2 0.2 {}
T {d4} -75 -66.25 0 0 0.2 0.2 {}
T {d5} -75 -46.25 0 0 0.2 0.2 {}
T {d6} -75 -26.25 0 0 0.2 0.2 {}
T {d7} -75 -6.25 0 0 0.2 0.2 {}
T {db0} -75 33.75 0 0 0.2 0.2 {}
T {db1} -75 53.75 0 0 0.2 0.2 {}
T {db2} -75 73.75 0 0 0.2 0.2 {}
T {db3} -75 93.75 0 0 0.2 0.2 {}
T {db4} -75 113.75 0 0 0.2 0.2 {}
T {db5} -75 133.75 0 0 0.2 0.2 {}
T {db6} -75 153.75 0 0 0.2 0.2 {}
T {db7} -75 173.75 0 0 0.2 0.2 {}
T {vh} 75 133.75 0 1 0.2 0.2 {}
T {vc} 75 153.75 0 1 0.2 0.2 {}
T {vss} 75 173.75 0 1 0.2 0.2 {}
T {@symname} -80 -225 0 0 0.25 0.25 {}
T {@name} -80 205 0 0 0.25 0.25 {}
