v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
L 4 -100 -30 -80 -30 {}
T {clk_in} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {run} -75 -16 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ph0} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ph1} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ph2} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {ph3} 75 24 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} 5 52 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.25 0.25 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=clk_in dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=run dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ph0 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ph1 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ph2 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ph3 dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
