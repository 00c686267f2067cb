v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -50 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=out}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=db dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=g dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=vh dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=vc dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
T {@name} -60 -65 0 0 0.2 0.2 {}
T {@symname} -60 95 0 0 0.2 0.2 {}
T {outp} 55 -36.25 0 1 0.2 0.2 {}
T {outn} 55 -16.25 0 1 0.2 0.2 {}
T {d} -55 -36.25 0 0 0.2 0.2 {}
T {db} -55 -16.25 0 0 0.2 0.2 {}
T {g} -55 3.75 0 0 0.2 0.2 {}
T {vh} -55 23.75 0 0 0.2 0.2 {}
T {vc} -55 43.75 0 0 0.2 0.2 {}
T {vss} -55 63.75 0 0 0.2 0.2 {}
