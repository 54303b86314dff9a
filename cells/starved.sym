v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 4 -20 -20 20 0 -20 20 -20 -20 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
L 4 20 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
L 4 -10 -40 -10 -15 {}
B 5 -12.5 -42.5 -7.5 -37.5 {name=pbias dir=in}
L 4 -10 15 -10 40 {}
B 5 -12.5 37.5 -7.5 42.5 {name=nbias dir=in}
L 4 10 -40 10 -5 {}
B 5 7.5 -42.5 12.5 -37.5 {name=vdd dir=inout}
L 4 10 5 10 40 {}
B 5 7.5 37.5 12.5 42.5 {name=vss dir=inout}
T {@name} 22 -18 0 0 0.2 0.2 {}
T {@symname} -20 24 0 0 0.15 0.15 {}
