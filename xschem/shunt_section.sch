v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt_section.sch} -400 -520 0 0 0.5 0.5 {}
T {Four-path one-port N-path shunt section} -400 -470 0 0 0.35 0.35 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=ph0}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ph1}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ph2}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=ph3}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {one driver for each phase} -400 40 0 0 0.3 0.3 {}
C {phase_driver.sym} 0 -250 0 0 {name=xdrv0}
C {lab_pin.sym} -20 -250 0 0 {name=l8 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 0 -270 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M0 L=0.15 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 120 -30 0 1 {name=l13 sig_type=std_logic lab=node}
C {lab_pin.sym} 120 30 0 1 {name=l14 sig_type=std_logic lab=path0}
C {lab_pin.sym} 120 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 120 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {lab_pin.sym} 250 90 0 1 {name=l16 sig_type=std_logic lab=path0}
C {lab_pin.sym} 250 150 0 1 {name=l17 sig_type=std_logic lab=vss}
C {capa.sym} 60 -130 0 0 {name=Cw_gate0 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 60 -160 0 1 {name=l18 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 60 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 350 120 0 0 {name=Cw_path0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 350 90 0 1 {name=l20 sig_type=std_logic lab=path0}
C {lab_pin.sym} 350 150 0 1 {name=l21 sig_type=std_logic lab=vss}
C {phase_driver.sym} 500 -250 0 0 {name=xdrv1}
C {lab_pin.sym} 480 -250 0 0 {name=l22 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 520 -250 0 1 {name=l23 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 500 -270 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 620 -30 0 1 {name=l27 sig_type=std_logic lab=node}
C {lab_pin.sym} 620 30 0 1 {name=l28 sig_type=std_logic lab=path1}
C {lab_pin.sym} 620 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 120 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {lab_pin.sym} 750 90 0 1 {name=l30 sig_type=std_logic lab=path1}
C {lab_pin.sym} 750 150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 560 -130 0 0 {name=Cw_gate1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 -160 0 1 {name=l32 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 560 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
C {capa.sym} 850 120 0 0 {name=Cw_path1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 850 90 0 1 {name=l34 sig_type=std_logic lab=path1}
C {lab_pin.sym} 850 150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {phase_driver.sym} 1000 -250 0 0 {name=xdrv2}
C {lab_pin.sym} 980 -250 0 0 {name=l36 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1020 -250 0 1 {name=l37 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1000 -270 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M2 L=0.15 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l40 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 sig_type=std_logic lab=node}
C {lab_pin.sym} 1120 30 0 1 {name=l42 sig_type=std_logic lab=path2}
C {lab_pin.sym} 1120 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 120 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {lab_pin.sym} 1250 90 0 1 {name=l44 sig_type=std_logic lab=path2}
C {lab_pin.sym} 1250 150 0 1 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} 1060 -130 0 0 {name=Cw_gate2 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1060 -160 0 1 {name=l46 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1060 -100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} 1350 120 0 0 {name=Cw_path2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 90 0 1 {name=l48 sig_type=std_logic lab=path2}
C {lab_pin.sym} 1350 150 0 1 {name=l49 sig_type=std_logic lab=vss}
C {phase_driver.sym} 1500 -250 0 0 {name=xdrv3}
C {lab_pin.sym} 1480 -250 0 0 {name=l50 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 1520 -250 0 1 {name=l51 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1500 -270 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3 L=0.15 W=150 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l54 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 sig_type=std_logic lab=node}
C {lab_pin.sym} 1620 30 0 1 {name=l56 sig_type=std_logic lab=path3}
C {lab_pin.sym} 1620 0 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 120 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {lab_pin.sym} 1750 90 0 1 {name=l58 sig_type=std_logic lab=path3}
C {lab_pin.sym} 1750 150 0 1 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 1560 -130 0 0 {name=Cw_gate3 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 -160 0 1 {name=l60 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1560 -100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 1850 120 0 0 {name=Cw_path3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1850 90 0 1 {name=l62 sig_type=std_logic lab=path3}
C {lab_pin.sym} 1850 150 0 1 {name=l63 sig_type=std_logic lab=vss}
T {M0-M3: 150u gives about 6 ohm at 1.8 V, against 50 ohm} 100 60 0 0 0.25 0.25 {}
T {C0-C3: 50 x 1.82 pF = 91 pF, 0.8 of the synthesis C1: four-path interaction narrows the band} 250 180 0 0 0.25 0.25 {}
T {wire load estimates: gate route 30f, plate 20f, node 60f} 60 -110 0 0 0.25 0.25 {}
C {capa.sym} 2100 0 0 0 {name=Cw_node m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -30 0 1 {name=l64 sig_type=std_logic lab=node}
C {lab_pin.sym} 2100 30 0 1 {name=l65 sig_type=std_logic lab=vss}
