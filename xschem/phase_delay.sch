v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
phase_delay.sch
Delay of one two-port phase
================================================} -120 -380 0 0 0.4 0.4 {}
T {Ports} -160 -110 0 0 0.28 0.28 {}
T {Four inverters: with the drawn two-port core's gate routes the delay stays near an eighth of the period} -120 -170 0 0 0.28 0.28 {}
C {devices/ipin.sym} -120 50 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1360 50 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -120 -60 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -120 160 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {matched pull-up and pull-down, so rise and fall delays agree} -40 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M3
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=M4
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M9
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=M10
W=1.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {fanout of four from the chain} 920 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M11
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M12
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {drives the route and one phase_driver
input, as clkgen's phase inverters do} 1160 210 0 0 0.16 0.16 {}
N -20 0 -20 50 {lab=in}
N -20 50 -20 100 {lab=in}
N 20 30 20 50 {}
N 20 50 20 70 {}
N 20 -60 20 -30 {lab=vdd}
N 20 0 120 0 {lab=vdd}
N 120 -60 120 0 {lab=vdd}
N 20 130 20 160 {lab=vss}
N 20 100 130 100 {lab=vss}
N 130 100 130 160 {lab=vss}
N 220 0 220 50 {}
N 220 50 220 100 {}
N 260 30 260 50 {}
N 260 50 260 70 {}
N 260 -60 260 -30 {lab=vdd}
N 260 0 360 0 {lab=vdd}
N 360 -60 360 0 {lab=vdd}
N 260 130 260 160 {lab=vss}
N 260 100 370 100 {lab=vss}
N 370 100 370 160 {lab=vss}
N 940 0 940 50 {}
N 940 50 940 100 {}
N 980 30 980 50 {}
N 980 50 980 70 {}
N 980 -60 980 -30 {lab=vdd}
N 980 0 1070 0 {lab=vdd}
N 1070 -60 1070 0 {lab=vdd}
N 980 130 980 160 {lab=vss}
N 980 100 1080 100 {lab=vss}
N 1080 100 1080 160 {lab=vss}
N 1180 0 1180 50 {}
N 1180 50 1180 100 {}
N 1220 30 1220 50 {lab=out}
N 1220 50 1220 70 {lab=out}
N 1220 -60 1220 -30 {lab=vdd}
N 1220 0 1320 0 {lab=vdd}
N 1320 -60 1320 0 {lab=vdd}
N 1220 130 1220 160 {lab=vss}
N 1220 100 1310 100 {lab=vss}
N 1310 100 1310 160 {lab=vss}
N -120 50 -20 50 {lab=in}
N 20 50 220 50 {}
N 260 50 940 50 {}
N 980 50 1180 50 {}
N 1220 50 1360 50 {lab=out}
N -120 -60 20 -60 {lab=vdd}
N 20 -60 120 -60 {lab=vdd}
N 120 -60 260 -60 {lab=vdd}
N 260 -60 360 -60 {lab=vdd}
N 360 -60 500 -60 {lab=vdd}
N 500 -60 600 -60 {lab=vdd}
N 600 -60 740 -60 {lab=vdd}
N 740 -60 840 -60 {lab=vdd}
N 840 -60 980 -60 {lab=vdd}
N 980 -60 1070 -60 {lab=vdd}
N 1070 -60 1220 -60 {lab=vdd}
N 1220 -60 1320 -60 {lab=vdd}
N -120 160 20 160 {lab=vss}
N 20 160 130 160 {lab=vss}
N 130 160 260 160 {lab=vss}
N 260 160 370 160 {lab=vss}
N 370 160 500 160 {lab=vss}
N 500 160 610 160 {lab=vss}
N 610 160 740 160 {lab=vss}
N 740 160 850 160 {lab=vss}
N 850 160 980 160 {lab=vss}
N 980 160 1080 160 {lab=vss}
N 1080 160 1220 160 {lab=vss}
N 1220 160 1310 160 {lab=vss}
