v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l"
template="name=x1 w=40u l=8u"
}
V {}
S {}
E {}
L 4 0 -80 0 -50 {}
L 4 -60 0 -30 0 {}
L 4 0 50 0 80 {}
L 4 30 0 60 0 {}
L 4 -30 -50 30 -50 {}
L 4 30 -50 30 50 {}
L 4 30 50 -30 50 {}
L 4 -30 50 -30 -50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=d dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=s dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
T {@name} 35 -50 0 0 0.2 0.2 {}
T {@symname} 35 -35 0 0 0.2 0.2 {}
T {w=@w} 35 20 0 0 0.2 0.2 {layer=13}
T {l=@l} 35 32.5 0 0 0.2 0.2 {layer=13}
T {d} 5 -65 0 0 0.15 0.15 {layer=7}
T {g} -50 -12.5 0 0 0.15 0.15 {layer=7}
T {s} 5 55 0 0 0.15 0.15 {layer=7}
T {b} 45 -12.5 0 0 0.15 0.15 {layer=7}
T {2x} -12.5 -10 0 0 0.25 0.25 {}
