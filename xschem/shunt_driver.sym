v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 10 0 20 0 {}
L 4 -10 -10 -10 10 {}
L 4 -10 -10 10 0 {}
L 4 -10 10 10 0 {}
L 4 0 -20 0 -5 {}
L 4 0 5 0 20 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=in dir=in}
B 5 17.5 -2.5 22.5 2.5 {name=out dir=out}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=vss dir=inout}
T {@symname} -25 -35 0 0 0.2 0.2 {}
T {@name} -25 25 0 0 0.2 0.2 {}
