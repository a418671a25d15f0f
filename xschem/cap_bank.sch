v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank.sch} -120 -520 0 0 0.5 0.5 {}
T {Binary-weighted MIM bank of one T-section arm} -120 -470 0 0 0.35 0.35 {}
T {Cfix: 1.62 pF, places the drawn core's notch within a quarter code of a code at every corner, and five codes or more from either end} 0 440 0 0 0.25 0.25 {}
T {gate buffers: minimum inverter, then 2.4x; the switch gates are static} 280 -120 0 0 0.25 0.25 {}
T {C0-C4: 1, 2, 4, 8, 16 units of 0.15 pF, about 4% of C_T a code} 500 480 0 0 0.25 0.25 {}
T {Msw0-Msw4: 10u per unit. Wider switches lose more in their junctions than they save in channel resistance} 500 520 0 0 0.25 0.25 {}
T {switches sit on the outer side: their junctions at mid would detune the coil} 500 600 0 0 0.25 0.25 {}
T {wire load estimates: bit route 5f, plates 2f a unit, outer and mid 30f} 500 560 0 0 0.25 0.25 {}
C {iopin.sym} -120 -180 0 1 {name=p1 lab=outer}
C {iopin.sym} -120 380 0 1 {name=p2 lab=mid}
C {ipin.sym} 200 50 0 0 {name=p3 lab=code0}
C {ipin.sym} 1180 50 0 0 {name=p4 lab=code1}
C {ipin.sym} 2160 50 0 0 {name=p5 lab=code2}
C {ipin.sym} 3140 50 0 0 {name=p6 lab=code3}
C {ipin.sym} 4120 50 0 0 {name=p7 lab=code4}
C {iopin.sym} -120 540 0 1 {name=p8 lab=vdd}
C {iopin.sym} -120 580 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=Cfix model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mbuf0a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mbuf0b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mbuf0c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mbuf0d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 250 0 0 {name=C0 model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 50 0 0 {name=Msw0 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 750 100 0 0 {name=Cw_bit0 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 470 100 0 0 {name=Cw_bitb0 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 880 270 0 0 {name=Cw_plate0 m=1 value=2f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=Mbuf1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mbuf1b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=Mbuf1c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 0 {name=Mbuf1d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 250 0 0 {name=C1 model=cap_mim_m3_1 W=8.6 L=8.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 50 0 0 {name=Msw1 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1730 100 0 0 {name=Cw_bit1 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 1450 100 0 0 {name=Cw_bitb1 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 1860 270 0 0 {name=Cw_plate1 m=1 value=4f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8.sym} 2260 100 0 0 {name=Mbuf2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 0 0 0 {name=Mbuf2b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 100 0 0 {name=Mbuf2c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=Mbuf2d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 250 0 0 {name=C2 model=cap_mim_m3_1 W=8.6 L=8.6 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 50 0 0 {name=Msw2 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2710 100 0 0 {name=Cw_bit2 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 2430 100 0 0 {name=Cw_bitb2 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 2840 270 0 0 {name=Cw_plate2 m=1 value=8f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8.sym} 3240 100 0 0 {name=Mbuf3a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=Mbuf3b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 100 0 0 {name=Mbuf3c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3540 0 0 0 {name=Mbuf3d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 250 0 0 {name=C3 model=cap_mim_m3_1 W=8.6 L=8.6 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 50 0 0 {name=Msw3 L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 3690 100 0 0 {name=Cw_bit3 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 3410 100 0 0 {name=Cw_bitb3 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 3820 270 0 0 {name=Cw_plate3 m=1 value=16f footprint=1206 device="wire load"}
C {sky130_fd_pr/nfet_01v8.sym} 4220 100 0 0 {name=Mbuf4a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4220 0 0 0 {name=Mbuf4b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4520 100 0 0 {name=Mbuf4c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4520 0 0 0 {name=Mbuf4d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 250 0 0 {name=C4 model=cap_mim_m3_1 W=8.6 L=8.6 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 50 0 0 {name=Msw4 L=0.15 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 4670 100 0 0 {name=Cw_bit4 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 4390 100 0 0 {name=Cw_bitb4 m=1 value=1f footprint=1206 device="wire load"}
C {capa.sym} 4800 270 0 0 {name=Cw_plate4 m=1 value=32f footprint=1206 device="wire load"}
C {capa.sym} 5140 -130 0 0 {name=Cw_outer m=1 value=30f footprint=1206 device="wire load"}
C {capa.sym} 5140 430 0 0 {name=Cw_mid m=1 value=30f footprint=1206 device="wire load"}
C {lab_wire.sym} 420 50 0 0 {name=l1 sig_type=std_logic lab=bitb0}
C {lab_wire.sym} 720 50 0 0 {name=l2 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 240 -60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 320 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 220 0 0 {name=l7 sig_type=std_logic lab=plate0}
C {lab_wire.sym} 1400 50 0 0 {name=l8 sig_type=std_logic lab=bitb1}
C {lab_wire.sym} 1700 50 0 0 {name=l9 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1220 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 160 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 320 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1980 220 0 0 {name=l14 sig_type=std_logic lab=plate1}
C {lab_wire.sym} 2380 50 0 0 {name=l15 sig_type=std_logic lab=bitb2}
C {lab_wire.sym} 2680 50 0 0 {name=l16 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2200 -60 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 320 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2960 220 0 0 {name=l21 sig_type=std_logic lab=plate2}
C {lab_wire.sym} 3360 50 0 0 {name=l22 sig_type=std_logic lab=bitb3}
C {lab_wire.sym} 3660 50 0 0 {name=l23 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 3180 -60 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 160 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 320 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3940 220 0 0 {name=l28 sig_type=std_logic lab=plate3}
C {lab_wire.sym} 4340 50 0 0 {name=l29 sig_type=std_logic lab=bitb4}
C {lab_wire.sym} 4640 50 0 0 {name=l30 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 4160 -60 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4160 160 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 50 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4800 320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4920 220 0 0 {name=l35 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 5140 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 480 0 1 {name=l37 sig_type=std_logic lab=vss}
N 280 0 280 50 {lab=code0}
N 280 50 280 100 {lab=code0}
N 320 30 320 50 {lab=bitb0}
N 320 50 320 70 {lab=bitb0}
N 580 0 580 50 {lab=bitb0}
N 580 50 580 100 {lab=bitb0}
N 620 30 620 50 {lab=bit0}
N 620 50 620 70 {lab=bit0}
N 320 -60 320 -30 {lab=vdd}
N 320 0 430 0 {lab=vdd}
N 430 -60 430 0 {lab=vdd}
N 320 130 320 160 {lab=vss}
N 320 100 430 100 {lab=vss}
N 430 100 430 160 {lab=vss}
N 620 -60 620 -30 {lab=vdd}
N 620 0 710 0 {lab=vdd}
N 710 -60 710 0 {lab=vdd}
N 620 130 620 160 {lab=vss}
N 620 100 710 100 {lab=vss}
N 710 100 710 160 {lab=vss}
N 200 50 280 50 {lab=code0}
N 320 50 470 50 {lab=bitb0}
N 470 50 580 50 {lab=bitb0}
N 470 50 470 70 {lab=bitb0}
N 470 130 470 160 {lab=vss}
N 620 50 750 50 {lab=bit0}
N 750 50 840 50 {lab=bit0}
N 750 50 750 70 {lab=bit0}
N 750 130 750 160 {lab=vss}
N 880 -180 880 20 {lab=outer}
N 880 50 980 50 {lab=vss}
N 880 80 880 220 {lab=plate0}
N 880 220 1080 220 {lab=plate0}
N 880 220 880 240 {lab=plate0}
N 880 300 880 320 {lab=vss}
N 1080 280 1080 380 {lab=mid}
N 1260 0 1260 50 {lab=code1}
N 1260 50 1260 100 {lab=code1}
N 1300 30 1300 50 {lab=bitb1}
N 1300 50 1300 70 {lab=bitb1}
N 1560 0 1560 50 {lab=bitb1}
N 1560 50 1560 100 {lab=bitb1}
N 1600 30 1600 50 {lab=bit1}
N 1600 50 1600 70 {lab=bit1}
N 1300 -60 1300 -30 {lab=vdd}
N 1300 0 1410 0 {lab=vdd}
N 1410 -60 1410 0 {lab=vdd}
N 1300 130 1300 160 {lab=vss}
N 1300 100 1410 100 {lab=vss}
N 1410 100 1410 160 {lab=vss}
N 1600 -60 1600 -30 {lab=vdd}
N 1600 0 1690 0 {lab=vdd}
N 1690 -60 1690 0 {lab=vdd}
N 1600 130 1600 160 {lab=vss}
N 1600 100 1690 100 {lab=vss}
N 1690 100 1690 160 {lab=vss}
N 1180 50 1260 50 {lab=code1}
N 1300 50 1450 50 {lab=bitb1}
N 1450 50 1560 50 {lab=bitb1}
N 1450 50 1450 70 {lab=bitb1}
N 1450 130 1450 160 {lab=vss}
N 1600 50 1730 50 {lab=bit1}
N 1730 50 1820 50 {lab=bit1}
N 1730 50 1730 70 {lab=bit1}
N 1730 130 1730 160 {lab=vss}
N 1860 -180 1860 20 {lab=outer}
N 1860 50 1960 50 {lab=vss}
N 1860 80 1860 220 {lab=plate1}
N 1860 220 2060 220 {lab=plate1}
N 1860 220 1860 240 {lab=plate1}
N 1860 300 1860 320 {lab=vss}
N 2060 280 2060 380 {lab=mid}
N 2240 0 2240 50 {lab=code2}
N 2240 50 2240 100 {lab=code2}
N 2280 30 2280 50 {lab=bitb2}
N 2280 50 2280 70 {lab=bitb2}
N 2540 0 2540 50 {lab=bitb2}
N 2540 50 2540 100 {lab=bitb2}
N 2580 30 2580 50 {lab=bit2}
N 2580 50 2580 70 {lab=bit2}
N 2280 -60 2280 -30 {lab=vdd}
N 2280 0 2390 0 {lab=vdd}
N 2390 -60 2390 0 {lab=vdd}
N 2280 130 2280 160 {lab=vss}
N 2280 100 2390 100 {lab=vss}
N 2390 100 2390 160 {lab=vss}
N 2580 -60 2580 -30 {lab=vdd}
N 2580 0 2670 0 {lab=vdd}
N 2670 -60 2670 0 {lab=vdd}
N 2580 130 2580 160 {lab=vss}
N 2580 100 2670 100 {lab=vss}
N 2670 100 2670 160 {lab=vss}
N 2160 50 2240 50 {lab=code2}
N 2280 50 2430 50 {lab=bitb2}
N 2430 50 2540 50 {lab=bitb2}
N 2430 50 2430 70 {lab=bitb2}
N 2430 130 2430 160 {lab=vss}
N 2580 50 2710 50 {lab=bit2}
N 2710 50 2800 50 {lab=bit2}
N 2710 50 2710 70 {lab=bit2}
N 2710 130 2710 160 {lab=vss}
N 2840 -180 2840 20 {lab=outer}
N 2840 50 2940 50 {lab=vss}
N 2840 80 2840 220 {lab=plate2}
N 2840 220 3040 220 {lab=plate2}
N 2840 220 2840 240 {lab=plate2}
N 2840 300 2840 320 {lab=vss}
N 3040 280 3040 380 {lab=mid}
N 3220 0 3220 50 {lab=code3}
N 3220 50 3220 100 {lab=code3}
N 3260 30 3260 50 {lab=bitb3}
N 3260 50 3260 70 {lab=bitb3}
N 3520 0 3520 50 {lab=bitb3}
N 3520 50 3520 100 {lab=bitb3}
N 3560 30 3560 50 {lab=bit3}
N 3560 50 3560 70 {lab=bit3}
N 3260 -60 3260 -30 {lab=vdd}
N 3260 0 3370 0 {lab=vdd}
N 3370 -60 3370 0 {lab=vdd}
N 3260 130 3260 160 {lab=vss}
N 3260 100 3370 100 {lab=vss}
N 3370 100 3370 160 {lab=vss}
N 3560 -60 3560 -30 {lab=vdd}
N 3560 0 3650 0 {lab=vdd}
N 3650 -60 3650 0 {lab=vdd}
N 3560 130 3560 160 {lab=vss}
N 3560 100 3650 100 {lab=vss}
N 3650 100 3650 160 {lab=vss}
N 3140 50 3220 50 {lab=code3}
N 3260 50 3410 50 {lab=bitb3}
N 3410 50 3520 50 {lab=bitb3}
N 3410 50 3410 70 {lab=bitb3}
N 3410 130 3410 160 {lab=vss}
N 3560 50 3690 50 {lab=bit3}
N 3690 50 3780 50 {lab=bit3}
N 3690 50 3690 70 {lab=bit3}
N 3690 130 3690 160 {lab=vss}
N 3820 -180 3820 20 {lab=outer}
N 3820 50 3920 50 {lab=vss}
N 3820 80 3820 220 {lab=plate3}
N 3820 220 4020 220 {lab=plate3}
N 3820 220 3820 240 {lab=plate3}
N 3820 300 3820 320 {lab=vss}
N 4020 280 4020 380 {lab=mid}
N 4200 0 4200 50 {lab=code4}
N 4200 50 4200 100 {lab=code4}
N 4240 30 4240 50 {lab=bitb4}
N 4240 50 4240 70 {lab=bitb4}
N 4500 0 4500 50 {lab=bitb4}
N 4500 50 4500 100 {lab=bitb4}
N 4540 30 4540 50 {lab=bit4}
N 4540 50 4540 70 {lab=bit4}
N 4240 -60 4240 -30 {lab=vdd}
N 4240 0 4350 0 {lab=vdd}
N 4350 -60 4350 0 {lab=vdd}
N 4240 130 4240 160 {lab=vss}
N 4240 100 4350 100 {lab=vss}
N 4350 100 4350 160 {lab=vss}
N 4540 -60 4540 -30 {lab=vdd}
N 4540 0 4630 0 {lab=vdd}
N 4630 -60 4630 0 {lab=vdd}
N 4540 130 4540 160 {lab=vss}
N 4540 100 4630 100 {lab=vss}
N 4630 100 4630 160 {lab=vss}
N 4120 50 4200 50 {lab=code4}
N 4240 50 4390 50 {lab=bitb4}
N 4390 50 4500 50 {lab=bitb4}
N 4390 50 4390 70 {lab=bitb4}
N 4390 130 4390 160 {lab=vss}
N 4540 50 4670 50 {lab=bit4}
N 4670 50 4760 50 {lab=bit4}
N 4670 50 4670 70 {lab=bit4}
N 4670 130 4670 160 {lab=vss}
N 4800 -180 4800 20 {lab=outer}
N 4800 50 4900 50 {lab=vss}
N 4800 80 4800 220 {lab=plate4}
N 4800 220 5000 220 {lab=plate4}
N 4800 220 4800 240 {lab=plate4}
N 4800 300 4800 320 {lab=vss}
N 5000 280 5000 380 {lab=mid}
N -120 -180 0 -180 {lab=outer}
N 0 -180 880 -180 {lab=outer}
N 880 -180 1860 -180 {lab=outer}
N 1860 -180 2840 -180 {lab=outer}
N 2840 -180 3820 -180 {lab=outer}
N 3820 -180 4800 -180 {lab=outer}
N 4800 -180 5140 -180 {lab=outer}
N 5140 -180 5140 -160 {lab=outer}
N 5140 -100 5140 -80 {lab=vss}
N -120 380 0 380 {lab=mid}
N 0 380 1080 380 {lab=mid}
N 1080 380 2060 380 {lab=mid}
N 2060 380 3040 380 {lab=mid}
N 3040 380 4020 380 {lab=mid}
N 4020 380 5000 380 {lab=mid}
N 5000 380 5140 380 {lab=mid}
N 5140 380 5140 400 {lab=mid}
N 5140 460 5140 480 {lab=vss}
N 0 -180 0 70 {lab=outer}
N 0 130 0 380 {lab=mid}
N 240 -60 320 -60 {lab=vdd}
N 320 -60 430 -60 {lab=vdd}
N 430 -60 620 -60 {lab=vdd}
N 620 -60 710 -60 {lab=vdd}
N 240 160 320 160 {lab=vss}
N 320 160 430 160 {lab=vss}
N 430 160 470 160 {lab=vss}
N 470 160 620 160 {lab=vss}
N 620 160 710 160 {lab=vss}
N 710 160 750 160 {lab=vss}
N 1220 -60 1300 -60 {lab=vdd}
N 1300 -60 1410 -60 {lab=vdd}
N 1410 -60 1600 -60 {lab=vdd}
N 1600 -60 1690 -60 {lab=vdd}
N 1220 160 1300 160 {lab=vss}
N 1300 160 1410 160 {lab=vss}
N 1410 160 1450 160 {lab=vss}
N 1450 160 1600 160 {lab=vss}
N 1600 160 1690 160 {lab=vss}
N 1690 160 1730 160 {lab=vss}
N 2200 -60 2280 -60 {lab=vdd}
N 2280 -60 2390 -60 {lab=vdd}
N 2390 -60 2580 -60 {lab=vdd}
N 2580 -60 2670 -60 {lab=vdd}
N 2200 160 2280 160 {lab=vss}
N 2280 160 2390 160 {lab=vss}
N 2390 160 2430 160 {lab=vss}
N 2430 160 2580 160 {lab=vss}
N 2580 160 2670 160 {lab=vss}
N 2670 160 2710 160 {lab=vss}
N 3180 -60 3260 -60 {lab=vdd}
N 3260 -60 3370 -60 {lab=vdd}
N 3370 -60 3560 -60 {lab=vdd}
N 3560 -60 3650 -60 {lab=vdd}
N 3180 160 3260 160 {lab=vss}
N 3260 160 3370 160 {lab=vss}
N 3370 160 3410 160 {lab=vss}
N 3410 160 3560 160 {lab=vss}
N 3560 160 3650 160 {lab=vss}
N 3650 160 3690 160 {lab=vss}
N 4160 -60 4240 -60 {lab=vdd}
N 4240 -60 4350 -60 {lab=vdd}
N 4350 -60 4540 -60 {lab=vdd}
N 4540 -60 4630 -60 {lab=vdd}
N 4160 160 4240 160 {lab=vss}
N 4240 160 4350 160 {lab=vss}
N 4350 160 4390 160 {lab=vss}
N 4390 160 4540 160 {lab=vss}
N 4540 160 4630 160 {lab=vss}
N 4630 160 4670 160 {lab=vss}
