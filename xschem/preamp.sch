v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch
Common-source preamplifier of the calibration front end} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=enable}
C {opin.sym} -400 -480 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -500 0 0 {name=l1 sig_type=std_logic lab=enable}
C {lab_pin.sym} -80 -530 0 1 {name=l2 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -80 -470 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {enable inverter, one gate load} -160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -500 0 0 {name=Minvp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -500 0 0 {name=l5 sig_type=std_logic lab=enable}
C {lab_pin.sym} 250 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -470 0 1 {name=l7 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 250 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {enable inverter, rise near fall} 170 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -500 0 0 {name=Mswitch L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -500 0 0 {name=l9 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 580 -530 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -470 0 1 {name=l11 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 580 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {opens the reference path, small beside Rref} 500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 890 -500 0 0 {name=Rref L=87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 890 -530 0 1 {name=l13 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 890 -470 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 870 -500 0 0 {name=l15 sig_type=std_logic lab=vss}
T {reference near 50 uA, tracks RL} 830 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -500 0 0 {name=Mref L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -500 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 -530 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 -470 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -500 0 1 {name=l19 sig_type=std_logic lab=vss}
T {diode, 1/20 of Mcs} 1160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -500 0 0 {name=Cnbias model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 -530 0 1 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1550 -470 0 1 {name=l21 sig_type=std_logic lab=vss}
T {2 pF, keeps the signal off the bleed mirror} 1490 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -240 0 0 {name=Mclamp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -240 0 0 {name=l22 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -80 -270 0 1 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 -210 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -240 0 1 {name=l25 sig_type=std_logic lab=vss}
T {grounds the bias when disabled} -160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 -240 0 0 {name=Mcopy L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -240 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 250 -270 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 250 -210 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 -240 0 1 {name=l29 sig_type=std_logic lab=vss}
T {copy of the reference for the bleed} 170 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=Mpref L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -240 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -210 0 1 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -240 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {bleed mirror diode, long for output resistance} 500 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 -240 0 0 {name=Mrelease L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -240 0 0 {name=l34 sig_type=std_logic lab=enable}
C {lab_pin.sym} 910 -270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 -210 0 1 {name=l36 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 910 -240 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {turns the bleed off when disabled} 830 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -240 0 0 {name=Cin model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l38 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 -210 0 1 {name=l39 sig_type=std_logic lab=gate}
T {7.2 pF, nine times the gate with its Miller part} 1160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 -240 0 0 {name=Rgate L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1550 -270 0 1 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1550 -210 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1530 -240 0 0 {name=l42 sig_type=std_logic lab=vss}
T {3 kohm, gate bias settles in 25 ns} 1490 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 20 0 0 {name=Mcs L=0.25 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 20 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 -10 0 1 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 50 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 20 0 1 {name=l46 sig_type=std_logic lab=vss}
T {gm near 13 mS at 1 mA, moderate inversion} -160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 20 0 0 {name=Mbleed L=0.5 W=70 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 20 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 250 -10 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 50 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 250 20 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {carries 70% of the current so Rload can be 4 kohm} 170 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 20 0 0 {name=Rload L=16 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -10 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 50 0 1 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 20 0 0 {name=l53 sig_type=std_logic lab=vss}
T {4 kohm, gain near 18 at 400 MHz} 500 70 0 0 0.2 0.2 {}
C {capa.sym} 890 20 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 890 -10 0 1 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 890 50 0 1 {name=l55 sig_type=std_logic lab=vss}
T {out: wire load estimate} 830 70 0 0 0.2 0.2 {}
C {capa.sym} 1220 20 0 0 {name=Cw_gate m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 -10 0 1 {name=l56 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 50 0 1 {name=l57 sig_type=std_logic lab=vss}
T {gate: wire load estimate} 1160 70 0 0 0.2 0.2 {}
C {capa.sym} 1550 20 0 0 {name=Cw_nbias m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1550 -10 0 1 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1550 50 0 1 {name=l59 sig_type=std_logic lab=vss}
T {nbias: wire load estimate} 1490 70 0 0 0.2 0.2 {}
C {capa.sym} -100 280 0 0 {name=Cw_pbias m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 250 0 1 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -100 310 0 1 {name=l61 sig_type=std_logic lab=vss}
T {pbias: wire load estimate} -160 330 0 0 0.2 0.2 {}
C {capa.sym} 230 280 0 0 {name=Cw_enable_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 230 250 0 1 {name=l62 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 230 310 0 1 {name=l63 sig_type=std_logic lab=vss}
T {enable_b: wire load estimate} 170 330 0 0 0.2 0.2 {}
C {capa.sym} 560 280 0 0 {name=Cw_ref_top m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 250 0 1 {name=l64 sig_type=std_logic lab=ref_top}
C {lab_pin.sym} 560 310 0 1 {name=l65 sig_type=std_logic lab=vss}
T {ref_top: wire load estimate} 500 330 0 0 0.2 0.2 {}
