v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
shunt_driver.sch
Tapered driver of one one-port switch
================================================} -120 -400 0 0 0.4 0.4 {}
T {Ports} -160 -110 0 0 0.28 0.28 {}
T {Four inverters, tapered, each one and a half times as wide as in phase_driver,
so the 225 um switch gate sees the same edges and delay} -120 -190 0 0 0.28 0.28 {}
C {devices/ipin.sym} -120 50 0 0 {name=p1 lab=in}
C {devices/opin.sym} 960 50 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -120 -60 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -120 160 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=3.6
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
T {light load on the phase route} -40 -90 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
W=1.26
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
T {light load on the phase route} -40 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M3
W=6.75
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
T {weak pull-up delays each rise, so a gap
of about 85 ps lowers the four-path loss} 220 -100 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=M4
W=3.75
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
T {taper of three} 220 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M5
W=36
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {taper of three} 480 -90 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=M6
W=12
L=0.15
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {taper of three} 480 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M7
W=120
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
T {60 ps rise into the switch gates} 740 -90 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=M8
W=33
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {55 ps fall into the switch gates} 740 180 0 0 0.16 0.16 {}
C {devices/lab_wire.sym} 120 50 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 380 50 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 640 50 0 0 {name=l3 sig_type=std_logic lab=c}
N -20 0 -20 50 {lab=in}
N -20 50 -20 100 {lab=in}
N 20 30 20 50 {lab=a}
N 20 50 20 70 {lab=a}
N 20 -60 20 -30 {lab=vdd}
N 20 0 120 0 {lab=vdd}
N 120 -60 120 0 {lab=vdd}
N 20 130 20 160 {lab=vss}
N 20 100 130 100 {lab=vss}
N 130 100 130 160 {lab=vss}
N 240 0 240 50 {lab=a}
N 240 50 240 100 {lab=a}
N 280 30 280 50 {lab=b}
N 280 50 280 70 {lab=b}
N 280 -60 280 -30 {lab=vdd}
N 280 0 380 0 {lab=vdd}
N 380 -60 380 0 {lab=vdd}
N 280 130 280 160 {lab=vss}
N 280 100 380 100 {lab=vss}
N 380 100 380 160 {lab=vss}
N 500 0 500 50 {lab=b}
N 500 50 500 100 {lab=b}
N 540 30 540 50 {lab=c}
N 540 50 540 70 {lab=c}
N 540 -60 540 -30 {lab=vdd}
N 540 0 640 0 {lab=vdd}
N 640 -60 640 0 {lab=vdd}
N 540 130 540 160 {lab=vss}
N 540 100 630 100 {lab=vss}
N 630 100 630 160 {lab=vss}
N 760 0 760 50 {lab=c}
N 760 50 760 100 {lab=c}
N 800 30 800 50 {lab=out}
N 800 50 800 70 {lab=out}
N 800 -60 800 -30 {lab=vdd}
N 800 0 900 0 {lab=vdd}
N 900 -60 900 0 {lab=vdd}
N 800 130 800 160 {lab=vss}
N 800 100 900 100 {lab=vss}
N 900 100 900 160 {lab=vss}
N -120 50 -20 50 {lab=in}
N 20 50 240 50 {lab=a}
N 280 50 500 50 {lab=b}
N 540 50 760 50 {lab=c}
N 800 50 960 50 {lab=out}
N -120 -60 20 -60 {lab=vdd}
N 20 -60 120 -60 {lab=vdd}
N 120 -60 280 -60 {lab=vdd}
N 280 -60 380 -60 {lab=vdd}
N 380 -60 540 -60 {lab=vdd}
N 540 -60 640 -60 {lab=vdd}
N 640 -60 800 -60 {lab=vdd}
N 800 -60 900 -60 {lab=vdd}
N -120 160 20 160 {lab=vss}
N 20 160 130 160 {lab=vss}
N 130 160 280 160 {lab=vss}
N 280 160 380 160 {lab=vss}
N 380 160 540 160 {lab=vss}
N 540 160 630 160 {lab=vss}
N 630 160 800 160 {lab=vss}
N 800 160 900 160 {lab=vss}
