v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt_section.sch} 60 -420 0 0 0.5 0.5 {}
T {Four-path one-port N-path shunt section} 60 -370 0 0 0.35 0.35 {}
T {one driver for each phase, 1.5 times phase_driver} 140 170 0 0 0.3 0.3 {}
T {M0-M3: 225u gives about 4 ohm at 1.8 V, against 50 ohm: the switch resistance sets the stop-band floor at the slow corners} 380 250 0 0 0.25 0.25 {}
T {C0-C3: 58 x 1.82 pF = 106 pF, with the 28 nH coil this keeps the fast corner's band under 18 MHz} 380 290 0 0 0.25 0.25 {}
T {wire load estimates: gate route 45f, plate 20f, node 60f} 380 330 0 0 0.25 0.25 {}
C {iopin.sym} 60 -80 0 1 {name=p1 lab=node}
C {ipin.sym} 140 0 0 0 {name=p2 lab=ph0}
C {ipin.sym} 800 0 0 0 {name=p3 lab=ph1}
C {ipin.sym} 1460 0 0 0 {name=p4 lab=ph2}
C {ipin.sym} 2120 0 0 0 {name=p5 lab=ph3}
C {iopin.sym} 60 300 0 1 {name=p6 lab=vdd}
C {iopin.sym} 60 340 0 1 {name=p7 lab=vss}
C {shunt_driver.sym} 220 0 0 0 {name=xdrv0}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M0 L=0.15 W=225 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 90 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=30 MF=58 spiceprefix=X}
C {capa.sym} 320 70 0 0 {name=Cw_gate0 m=1 value=45f footprint=1206 device="wire load"}
C {capa.sym} 420 110 0 0 {name=Cw_path0 m=1 value=20f footprint=1206 device="wire load"}
C {shunt_driver.sym} 880 0 0 0 {name=xdrv1}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M1 L=0.15 W=225 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 90 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=58 spiceprefix=X}
C {capa.sym} 980 70 0 0 {name=Cw_gate1 m=1 value=45f footprint=1206 device="wire load"}
C {capa.sym} 1080 110 0 0 {name=Cw_path1 m=1 value=20f footprint=1206 device="wire load"}
C {shunt_driver.sym} 1540 0 0 0 {name=xdrv2}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=M2 L=0.15 W=225 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 90 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=58 spiceprefix=X}
C {capa.sym} 1640 70 0 0 {name=Cw_gate2 m=1 value=45f footprint=1206 device="wire load"}
C {capa.sym} 1740 110 0 0 {name=Cw_path2 m=1 value=20f footprint=1206 device="wire load"}
C {shunt_driver.sym} 2200 0 0 0 {name=xdrv3}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=M3 L=0.15 W=225 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 90 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=58 spiceprefix=X}
C {capa.sym} 2300 70 0 0 {name=Cw_gate3 m=1 value=45f footprint=1206 device="wire load"}
C {capa.sym} 2400 110 0 0 {name=Cw_path3 m=1 value=20f footprint=1206 device="wire load"}
C {capa.sym} 2600 -30 0 0 {name=Cw_node m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 -20 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 20 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 310 0 0 0 {name=l4 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 520 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 60 0 0 {name=l8 sig_type=std_logic lab=path0}
C {lab_pin.sym} 880 -20 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 20 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 970 0 0 0 {name=l12 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1260 60 0 0 {name=l16 sig_type=std_logic lab=path1}
C {lab_pin.sym} 1540 -20 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 20 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1630 0 0 0 {name=l20 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1840 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 140 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1920 60 0 0 {name=l24 sig_type=std_logic lab=path2}
C {lab_pin.sym} 2200 -20 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 20 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2290 0 0 0 {name=l28 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 2500 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 140 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2580 60 0 0 {name=l32 sig_type=std_logic lab=path3}
C {lab_pin.sym} 2600 20 0 1 {name=l33 sig_type=std_logic lab=vss}
N 140 0 200 0 {lab=ph0}
N 240 0 320 0 {lab=gate0}
N 320 0 380 0 {lab=gate0}
N 320 0 320 40 {lab=gate0}
N 320 100 320 120 {lab=vss}
N 420 -80 420 -30 {lab=node}
N 420 0 520 0 {lab=vss}
N 420 30 420 60 {lab=path0}
N 420 60 680 60 {lab=path0}
N 420 60 420 80 {lab=path0}
N 420 140 420 160 {lab=vss}
N 680 120 680 140 {lab=vss}
N 800 0 860 0 {lab=ph1}
N 900 0 980 0 {lab=gate1}
N 980 0 1040 0 {lab=gate1}
N 980 0 980 40 {lab=gate1}
N 980 100 980 120 {lab=vss}
N 1080 -80 1080 -30 {lab=node}
N 1080 0 1180 0 {lab=vss}
N 1080 30 1080 60 {lab=path1}
N 1080 60 1340 60 {lab=path1}
N 1080 60 1080 80 {lab=path1}
N 1080 140 1080 160 {lab=vss}
N 1340 120 1340 140 {lab=vss}
N 1460 0 1520 0 {lab=ph2}
N 1560 0 1640 0 {lab=gate2}
N 1640 0 1700 0 {lab=gate2}
N 1640 0 1640 40 {lab=gate2}
N 1640 100 1640 120 {lab=vss}
N 1740 -80 1740 -30 {lab=node}
N 1740 0 1840 0 {lab=vss}
N 1740 30 1740 60 {lab=path2}
N 1740 60 2000 60 {lab=path2}
N 1740 60 1740 80 {lab=path2}
N 1740 140 1740 160 {lab=vss}
N 2000 120 2000 140 {lab=vss}
N 2120 0 2180 0 {lab=ph3}
N 2220 0 2300 0 {lab=gate3}
N 2300 0 2360 0 {lab=gate3}
N 2300 0 2300 40 {lab=gate3}
N 2300 100 2300 120 {lab=vss}
N 2400 -80 2400 -30 {lab=node}
N 2400 0 2500 0 {lab=vss}
N 2400 30 2400 60 {lab=path3}
N 2400 60 2660 60 {lab=path3}
N 2400 60 2400 80 {lab=path3}
N 2400 140 2400 160 {lab=vss}
N 2660 120 2660 140 {lab=vss}
N 60 -80 420 -80 {lab=node}
N 420 -80 1080 -80 {lab=node}
N 1080 -80 1740 -80 {lab=node}
N 1740 -80 2400 -80 {lab=node}
N 2400 -80 2600 -80 {lab=node}
N 2600 -80 2600 -60 {lab=node}
N 2600 0 2600 20 {lab=vss}
