v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================
phase_driver.sch
Tapered driver of one switch phase
================================================} 0 -400 0 0 0.4 0.4 {}
T {Ports} -440 -60 0 0 0.28 0.28 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Four inverters, tapered} -60 -70 0 0 0.28 0.28 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=2.4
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {light load on the phase route} 70 -10 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=M2
W=0.84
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
C {devices/lab_pin.sym} -20 170 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 140 0 1 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=vss}
T {light load on the phase route} 70 160 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M3
W=4.5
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
C {devices/lab_pin.sym} -20 340 0 0 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 370 0 1 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {weak pull-up delays each rise, so a gap of about 85 ps lowers the four-path loss} 70 330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=M4
W=2.5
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
C {devices/lab_pin.sym} -20 510 0 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 480 0 1 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 540 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 510 0 1 {name=l20 sig_type=std_logic lab=vss}
T {taper of three} 70 500 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=M5
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 710 0 1 {name=l22 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 650 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 680 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {taper of three} 70 670 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M6
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 850 0 0 {name=l25 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 820 0 1 {name=l26 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 880 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l28 sig_type=std_logic lab=vss}
T {taper of three} 70 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=M7
W=78
L=0.15
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 990 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {60 ps rise into the switch gates} 70 1010 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1190 0 0 {name=M8
W=22
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 1190 0 0 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l36 sig_type=std_logic lab=vss}
T {55 ps fall into the switch gates} 70 1180 0 0 0.16 0.16 {}
