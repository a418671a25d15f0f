v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank.sch} -400 -620 0 0 0.5 0.5 {}
T {Binary-weighted MIM bank of one T-section arm} -400 -570 0 0 0.35 0.35 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outer}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=mid}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=code4}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 200 0 0 {name=Cfix model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 1 {name=l10 sig_type=std_logic lab=outer}
C {lab_pin.sym} -100 230 0 1 {name=l11 sig_type=std_logic lab=mid}
T {Cfix: 1.27 pF, 0.4 of C_T less the off-bit parasitics} -200 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=Mbuf0a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l12 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 -430 0 1 {name=l13 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 120 -370 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -520 0 0 {name=Mbuf0b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -520 0 0 {name=l16 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 -490 0 1 {name=l17 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 120 -550 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -520 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=Mbuf0c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -400 0 0 {name=l20 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 270 -430 0 1 {name=l21 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 270 -370 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -400 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -520 0 0 {name=Mbuf0d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -520 0 0 {name=l24 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 270 -490 0 1 {name=l25 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 270 -550 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -520 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C0 model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l28 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 100 130 0 1 {name=l29 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=Msw0 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 200 0 0 {name=l30 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 270 170 0 1 {name=l31 sig_type=std_logic lab=outer}
C {lab_pin.sym} 270 230 0 1 {name=l32 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 270 200 0 1 {name=l33 sig_type=std_logic lab=vss}
C {capa.sym} 400 -250 0 0 {name=Cw_bit0 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 -280 0 1 {name=l34 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 400 -220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {capa.sym} 350 -650 0 0 {name=Cw_bitb0 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 350 -680 0 1 {name=l36 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 350 -620 0 1 {name=l37 sig_type=std_logic lab=vss}
C {capa.sym} 400 100 0 0 {name=Cw_plate0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 70 0 1 {name=l38 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 400 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -400 0 0 {name=Mbuf1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -400 0 0 {name=l40 sig_type=std_logic lab=code1}
C {lab_pin.sym} 570 -430 0 1 {name=l41 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 570 -370 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -400 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -520 0 0 {name=Mbuf1b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -520 0 0 {name=l44 sig_type=std_logic lab=code1}
C {lab_pin.sym} 570 -490 0 1 {name=l45 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 570 -550 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -520 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=Mbuf1c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -400 0 0 {name=l48 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 720 -430 0 1 {name=l49 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 720 -370 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -400 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -520 0 0 {name=Mbuf1d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -520 0 0 {name=l52 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 720 -490 0 1 {name=l53 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 720 -550 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -520 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 100 0 0 {name=C1 model=cap_mim_m3_1 W=8.6 L=8.6 MF=2 spiceprefix=X}
C {lab_pin.sym} 550 70 0 1 {name=l56 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 550 130 0 1 {name=l57 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Msw1 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l58 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 720 170 0 1 {name=l59 sig_type=std_logic lab=outer}
C {lab_pin.sym} 720 230 0 1 {name=l60 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 720 200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 850 -250 0 0 {name=Cw_bit1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 850 -280 0 1 {name=l62 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 850 -220 0 1 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 800 -650 0 0 {name=Cw_bitb1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 -680 0 1 {name=l64 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 800 -620 0 1 {name=l65 sig_type=std_logic lab=vss}
C {capa.sym} 850 100 0 0 {name=Cw_plate1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 850 70 0 1 {name=l66 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 850 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=Mbuf2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l68 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1020 -430 0 1 {name=l69 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 1020 -370 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -520 0 0 {name=Mbuf2b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -520 0 0 {name=l72 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1020 -490 0 1 {name=l73 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 1020 -550 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -520 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -400 0 0 {name=Mbuf2c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 -400 0 0 {name=l76 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 1170 -430 0 1 {name=l77 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1170 -370 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -400 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -520 0 0 {name=Mbuf2d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 -520 0 0 {name=l80 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 1170 -490 0 1 {name=l81 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1170 -550 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 -520 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C2 model=cap_mim_m3_1 W=8.6 L=8.6 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l84 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1000 130 0 1 {name=l85 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=Msw2 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 200 0 0 {name=l86 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1170 170 0 1 {name=l87 sig_type=std_logic lab=outer}
C {lab_pin.sym} 1170 230 0 1 {name=l88 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1170 200 0 1 {name=l89 sig_type=std_logic lab=vss}
C {capa.sym} 1300 -250 0 0 {name=Cw_bit2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 -280 0 1 {name=l90 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1300 -220 0 1 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 1250 -650 0 0 {name=Cw_bitb2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1250 -680 0 1 {name=l92 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 1250 -620 0 1 {name=l93 sig_type=std_logic lab=vss}
C {capa.sym} 1300 100 0 0 {name=Cw_plate2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 70 0 1 {name=l94 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1300 130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -400 0 0 {name=Mbuf3a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -400 0 0 {name=l96 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1470 -430 0 1 {name=l97 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 1470 -370 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -400 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -520 0 0 {name=Mbuf3b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -520 0 0 {name=l100 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1470 -490 0 1 {name=l101 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 1470 -550 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 -520 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=Mbuf3c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l104 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 1620 -430 0 1 {name=l105 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1620 -370 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -520 0 0 {name=Mbuf3d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -520 0 0 {name=l108 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 1620 -490 0 1 {name=l109 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1620 -550 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -520 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 100 0 0 {name=C3 model=cap_mim_m3_1 W=8.6 L=8.6 MF=8 spiceprefix=X}
C {lab_pin.sym} 1450 70 0 1 {name=l112 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1450 130 0 1 {name=l113 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Msw3 L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l114 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1620 170 0 1 {name=l115 sig_type=std_logic lab=outer}
C {lab_pin.sym} 1620 230 0 1 {name=l116 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1620 200 0 1 {name=l117 sig_type=std_logic lab=vss}
C {capa.sym} 1750 -250 0 0 {name=Cw_bit3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1750 -280 0 1 {name=l118 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1750 -220 0 1 {name=l119 sig_type=std_logic lab=vss}
C {capa.sym} 1700 -650 0 0 {name=Cw_bitb3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 -680 0 1 {name=l120 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 1700 -620 0 1 {name=l121 sig_type=std_logic lab=vss}
C {capa.sym} 1750 100 0 0 {name=Cw_plate3 m=1 value=16f footprint=1206 device="wire load"}
C {lab_pin.sym} 1750 70 0 1 {name=l122 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1750 130 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=Mbuf4a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l124 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1920 -430 0 1 {name=l125 sig_type=std_logic lab=bitb4}
C {lab_pin.sym} 1920 -370 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -400 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -520 0 0 {name=Mbuf4b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -520 0 0 {name=l128 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1920 -490 0 1 {name=l129 sig_type=std_logic lab=bitb4}
C {lab_pin.sym} 1920 -550 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -520 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -400 0 0 {name=Mbuf4c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -400 0 0 {name=l132 sig_type=std_logic lab=bitb4}
C {lab_pin.sym} 2070 -430 0 1 {name=l133 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2070 -370 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 -400 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -520 0 0 {name=Mbuf4d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -520 0 0 {name=l136 sig_type=std_logic lab=bitb4}
C {lab_pin.sym} 2070 -490 0 1 {name=l137 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2070 -550 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2070 -520 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C4 model=cap_mim_m3_1 W=8.6 L=8.6 MF=16 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l140 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1900 130 0 1 {name=l141 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 2050 200 0 0 {name=Msw4 L=0.15 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 200 0 0 {name=l142 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2070 170 0 1 {name=l143 sig_type=std_logic lab=outer}
C {lab_pin.sym} 2070 230 0 1 {name=l144 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 2070 200 0 1 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} 2200 -250 0 0 {name=Cw_bit4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -280 0 1 {name=l146 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2200 -220 0 1 {name=l147 sig_type=std_logic lab=vss}
C {capa.sym} 2150 -650 0 0 {name=Cw_bitb4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2150 -680 0 1 {name=l148 sig_type=std_logic lab=bitb4}
C {lab_pin.sym} 2150 -620 0 1 {name=l149 sig_type=std_logic lab=vss}
C {capa.sym} 2200 100 0 0 {name=Cw_plate4 m=1 value=32f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 70 0 1 {name=l150 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 2200 130 0 1 {name=l151 sig_type=std_logic lab=vss}
T {gate buffers: minimum inverter, then 2.4x; the switch gates are static} 100 -300 0 0 0.25 0.25 {}
T {C0-C4: 1, 2, 4, 8, 16 units of 0.15 pF, about 4% of C_T a code} 100 280 0 0 0.25 0.25 {}
T {Msw0-Msw4: 10u per unit. Wider switches lose more in their junctions than they save in channel resistance} 100 320 0 0 0.25 0.25 {}
T {switches sit on the outer side: their junctions at mid would detune the coil} 100 400 0 0 0.25 0.25 {}
T {wire load estimates: bit route 5f, plates 2f a unit, outer and mid 30f} 100 360 0 0 0.25 0.25 {}
C {capa.sym} 2500 100 0 0 {name=Cw_outer m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 70 0 1 {name=l152 sig_type=std_logic lab=outer}
C {lab_pin.sym} 2500 130 0 1 {name=l153 sig_type=std_logic lab=vss}
C {capa.sym} 2600 100 0 0 {name=Cw_mid m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 70 0 1 {name=l154 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2600 130 0 1 {name=l155 sig_type=std_logic lab=vss}
