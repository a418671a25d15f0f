v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
phase_delay.sch
Delay of one two-port phase
================================================} 0 -400 0 0 0.4 0.4 {}
T {Ports} -440 -60 0 0 0.28 0.28 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Six inverters, 250 ps at tt, so that the slow corners stay near an eighth of the period} -60 -120 0 0 0.28 0.28 {}
N -160 50 -20 50 {lab=in}
C {devices/lab_pin.sym} -160 50 0 0 {name=l1 sig_type=std_logic lab=in}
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
N -20 0 -20 50 {lab=in}
N -20 50 -20 100 {lab=in}
N 20 30 20 50 {lab=n1}
N 20 50 20 70 {lab=n1}
N 20 50 220 50 {lab=n1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l5 sig_type=std_logic lab=vss}
T {matched pull-up and pull-down, so rise and fall delays agree} -40 160 0 0 0.16 0.16 {}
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
N 220 0 220 50 {lab=n1}
N 220 50 220 100 {lab=n1}
N 260 30 260 50 {lab=n2}
N 260 50 260 70 {lab=n2}
N 260 50 460 50 {lab=n2}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=M6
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
N 460 0 460 50 {lab=n2}
N 460 50 460 100 {lab=n2}
N 500 30 500 50 {lab=n3}
N 500 50 500 70 {lab=n3}
N 500 50 700 50 {lab=n3}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M8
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
N 700 0 700 50 {lab=n3}
N 700 50 700 100 {lab=n3}
N 740 30 740 50 {lab=n4}
N 740 50 740 70 {lab=n4}
N 740 50 940 50 {lab=n4}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 130 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=l17 sig_type=std_logic lab=vss}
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
N 940 0 940 50 {lab=n4}
N 940 50 940 100 {lab=n4}
N 980 30 980 50 {lab=n5}
N 980 50 980 70 {lab=n5}
N 980 50 1180 50 {lab=n5}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 130 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 100 0 1 {name=l21 sig_type=std_logic lab=vss}
T {fanout of four from the chain} 920 160 0 0 0.16 0.16 {}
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
N 1180 0 1180 50 {lab=n5}
N 1180 50 1180 100 {lab=n5}
N 1220 30 1220 50 {lab=out}
N 1220 50 1220 70 {lab=out}
N 1220 50 1340 50 {lab=out}
C {devices/lab_pin.sym} 1340 50 0 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {drives the route and one phase_driver input, as clkgen's phase inverters do} 1160 200 0 0 0.16 0.16 {}
