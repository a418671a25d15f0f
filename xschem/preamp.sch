v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch
Common-source preamplifier of the calibration front end} -120 -260 0 0 0.4 0.4 {}
C {ipin.sym} 1260 300 0 0 {name=p1 lab=in}
C {ipin.sym} -120 50 0 0 {name=p2 lab=enable}
C {opin.sym} 1960 150 0 0 {name=p3 lab=out}
C {iopin.sym} -120 500 0 1 {name=p4 lab=vdd}
C {iopin.sym} -120 540 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable inverter,
one gate load} -100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter, rise near fall} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Mswitch L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {opens the reference path, small beside Rref} 440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 150 0 0 {name=Rref L=87 model=res_high_po_1p41 spiceprefix=X mult=1}
T {reference near
50 uA, tracks RL} 330 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=Mref L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, 1/20 of Mcs} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 270 0 0 {name=Cnbias model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF, keeps the signal
off the bleed mirror} 700 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 300 0 0 {name=Mclamp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds the bias
when disabled} 220 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mcopy L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the
reference for the
bleed} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mpref L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bleed mirror diode, long
for output resistance} 920 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mrelease L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turns the bleed
off when disabled} 1220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 300 3 0 {name=Cin model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
T {7.2 pF, nine times the
gate with its Miller
part} 1200 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 410 2 0 {name=Rgate L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {3 kohm, gate bias
settles in 25 ns} 1200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=Mcs L=0.25 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gm near 13 mS at 1 mA,
moderate inversion} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mbleed L=0.5 W=70 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {carries 70% of the current
so Rload can be 4 kohm} 1480 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 90 0 0 {name=Rload L=16 model=res_high_po_1p41 spiceprefix=X mult=1}
T {4 kohm, gain near
18 at 400 MHz} 1700 -30 0 0 0.2 0.2 {}
C {capa.sym} 1860 180 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="wire load"}
T {out: wire
load estimate} 1820 250 0 0 0.2 0.2 {}
C {capa.sym} 1500 330 0 0 {name=Cw_gate m=1 value=5f footprint=1206 device="wire load"}
T {gate: wire
load estimate} 1470 420 0 0 0.2 0.2 {}
C {capa.sym} 860 270 0 0 {name=Cw_nbias m=1 value=5f footprint=1206 device="wire load"}
T {nbias: wire
load estimate} 840 350 0 0 0.2 0.2 {}
C {capa.sym} 1120 110 0 0 {name=Cw_pbias m=1 value=5f footprint=1206 device="wire load"}
T {pbias: wire
load estimate} 1080 180 0 0 0.2 0.2 {}
C {capa.sym} 200 100 0 0 {name=Cw_enable_b m=1 value=2f footprint=1206 device="wire load"}
T {enable_b: wire
load estimate} 150 180 0 0 0.2 0.2 {}
C {capa.sym} 700 110 0 0 {name=Cw_ref_top m=1 value=2f footprint=1206 device="wire load"}
T {ref_top: wire
load estimate} 660 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 150 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 180 50 0 0 {name=l6 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 540 -50 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 350 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 300 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 350 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 410 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 160 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 660 80 0 0 {name=l14 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 520 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 320 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 720 240 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1110 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -50 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l25 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1120 160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 60 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -50 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 40 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 90 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 410 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 380 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1490 300 0 0 {name=l37 sig_type=std_logic lab=gate}
N -20 0 -20 50 {lab=enable}
N -20 50 -20 100 {lab=enable}
N 20 30 20 50 {lab=enable_b}
N 20 50 20 70 {lab=enable_b}
N 20 -50 20 -30 {lab=vdd}
N 20 0 110 0 {lab=vdd}
N 20 130 20 150 {lab=vss}
N 20 100 130 100 {lab=vss}
N -120 50 -20 50 {lab=enable}
N 20 50 200 50 {lab=enable_b}
N 200 50 260 50 {lab=enable_b}
N 200 50 200 70 {lab=enable_b}
N 200 130 200 150 {lab=vss}
N 260 0 260 50 {lab=enable_b}
N 260 50 260 300 {lab=enable_b}
N 260 0 500 0 {lab=enable_b}
N 540 -50 540 -30 {lab=vdd}
N 540 0 630 0 {lab=vdd}
N 540 330 540 350 {lab=vss}
N 540 300 630 300 {lab=vss}
N 300 330 300 350 {lab=vss}
N 300 300 410 300 {lab=vss}
N 540 30 540 80 {lab=ref_top}
N 540 80 540 120 {lab=ref_top}
N 540 80 700 80 {lab=ref_top}
N 700 140 700 160 {lab=vss}
N 540 180 540 240 {lab=nbias}
N 540 240 540 270 {lab=nbias}
N 500 240 540 240 {lab=nbias}
N 500 240 500 300 {lab=nbias}
N 300 240 300 270 {lab=nbias}
N 300 240 500 240 {lab=nbias}
N 540 240 760 240 {lab=nbias}
N 760 240 860 240 {lab=nbias}
N 860 240 930 240 {lab=nbias}
N 930 240 980 240 {lab=nbias}
N 760 300 760 320 {lab=vss}
N 860 300 860 320 {lab=vss}
N 980 240 980 300 {lab=nbias}
N 1020 330 1020 350 {lab=vss}
N 1020 300 1110 300 {lab=vss}
N 1020 -50 1020 -30 {lab=vdd}
N 1020 0 1110 0 {lab=vdd}
N 1320 -50 1320 -30 {lab=vdd}
N 1320 0 1430 0 {lab=vdd}
N 1020 60 1020 270 {lab=pbias}
N 1020 30 1020 60 {lab=pbias}
N 980 60 1020 60 {lab=pbias}
N 980 0 980 60 {lab=pbias}
N 1320 30 1320 60 {lab=pbias}
N 1020 60 1120 60 {lab=pbias}
N 1120 60 1320 60 {lab=pbias}
N 1320 60 1540 60 {lab=pbias}
N 1260 0 1280 0 {lab=enable}
N 1120 60 1120 80 {lab=pbias}
N 1120 140 1120 160 {lab=vss}
N 1540 0 1540 60 {lab=pbias}
N 1580 -50 1580 -30 {lab=vdd}
N 1580 0 1670 0 {lab=vdd}
N 1580 330 1580 350 {lab=vss}
N 1580 300 1680 300 {lab=vss}
N 1760 40 1760 60 {lab=vdd}
N 1580 30 1580 150 {lab=out}
N 1580 150 1580 270 {lab=out}
N 1760 120 1760 150 {lab=out}
N 1580 150 1760 150 {lab=out}
N 1760 150 1860 150 {lab=out}
N 1860 150 1960 150 {lab=out}
N 1860 210 1860 230 {lab=vss}
N 1260 300 1350 300 {lab=in}
N 1410 300 1440 300 {lab=gate}
N 1440 300 1500 300 {lab=gate}
N 1500 300 1540 300 {lab=gate}
N 1440 300 1440 380 {lab=gate}
N 930 240 930 440 {lab=nbias}
N 930 440 1440 440 {lab=nbias}
N 1500 360 1500 380 {lab=vss}
