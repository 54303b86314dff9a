v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -20 40 -20 40 100 -40 100 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=outp dir=in}
T {outp} -38 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=outn dir=in}
T {outn} -38 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=en dir=in}
T {en} -38 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=rstb dir=in}
T {rstb} -38 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=cal dir=in}
T {cal} -38 74 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=d dir=out}
T {d} 38 -6 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=dp dir=out}
T {dp} 38 14 0 1 0.15 0.15 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=dn dir=out}
T {dn} 38 34 0 1 0.15 0.15 {}
L 4 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=w dir=out}
T {w} 38 54 0 1 0.15 0.15 {}
L 4 40 80 60 80 {}
B 5 57.5 77.5 62.5 82.5 {name=wb dir=out}
T {wb} 38 74 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -30 84 0 0 0.15 0.15 {}
T {@name} 42 -18 0 0 0.2 0.2 {}
