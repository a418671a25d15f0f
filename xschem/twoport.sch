v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twoport.sch} -400 -520 0 0 0.5 0.5 {}
T {Four-path two-port N-path section with drivers} -400 -470 0 0 0.35 0.35 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ph0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ph1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=ph2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ph3}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {phase_driver.sym} 0 -250 0 0 {name=xdrv0}
C {lab_pin.sym} -20 -250 0 0 {name=l9 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 20 -250 0 1 {name=l10 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 0 -270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -230 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Min0 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l13 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 120 -30 0 1 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 30 0 1 {name=l15 sig_type=std_logic lab=path0}
C {lab_pin.sym} 120 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mout0 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=path0}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {lab_pin.sym} 200 120 0 1 {name=l21 sig_type=std_logic lab=path0}
C {lab_pin.sym} 200 180 0 1 {name=l22 sig_type=std_logic lab=vss}
C {phase_driver.sym} 600 -250 0 0 {name=xdrv1}
C {lab_pin.sym} 580 -250 0 0 {name=l27 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 620 -250 0 1 {name=l28 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 600 -270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Min1 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l31 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 720 -30 0 1 {name=l32 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 30 0 1 {name=l33 sig_type=std_logic lab=path1}
C {lab_pin.sym} 720 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mout1 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 920 -30 0 1 {name=l36 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 30 0 1 {name=l37 sig_type=std_logic lab=path1}
C {lab_pin.sym} 920 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {lab_pin.sym} 800 120 0 1 {name=l39 sig_type=std_logic lab=path1}
C {lab_pin.sym} 800 180 0 1 {name=l40 sig_type=std_logic lab=vss}
C {phase_driver.sym} 1200 -250 0 0 {name=xdrv2}
C {lab_pin.sym} 1180 -250 0 0 {name=l45 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1220 -250 0 1 {name=l46 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1200 -270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -230 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Min2 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l49 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1320 -30 0 1 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} 1320 30 0 1 {name=l51 sig_type=std_logic lab=path2}
C {lab_pin.sym} 1320 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mout2 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l53 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1520 -30 0 1 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=path2}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {lab_pin.sym} 1400 120 0 1 {name=l57 sig_type=std_logic lab=path2}
C {lab_pin.sym} 1400 180 0 1 {name=l58 sig_type=std_logic lab=vss}
C {phase_driver.sym} 1800 -250 0 0 {name=xdrv3}
C {lab_pin.sym} 1780 -250 0 0 {name=l63 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 1820 -250 0 1 {name=l64 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1800 -270 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=Min3 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l67 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1920 -30 0 1 {name=l68 sig_type=std_logic lab=a}
C {lab_pin.sym} 1920 30 0 1 {name=l69 sig_type=std_logic lab=path3}
C {lab_pin.sym} 1920 0 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mout3 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l71 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 2120 -30 0 1 {name=l72 sig_type=std_logic lab=b}
C {lab_pin.sym} 2120 30 0 1 {name=l73 sig_type=std_logic lab=path3}
C {lab_pin.sym} 2120 0 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 150 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l75 sig_type=std_logic lab=path3}
C {lab_pin.sym} 2000 180 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Min, Mout: 75u gives about 12 ohm, against 200 ohm at Z0 = 100 ohm} 100 60 0 0 0.25 0.25 {}
T {C0-C3: 25 x 1.82 pF = 45 pF, 0.8 of the synthesis C2: four-path interaction narrows the band} 200 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=Ra L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 2500 30 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 0 0 0 {name=Rb L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 1 {name=l84 sig_type=std_logic lab=b}
C {lab_pin.sym} 2700 30 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l86 sig_type=std_logic lab=vss}
T {Ra, Rb: 21k hold a and b at 0 V DC, a hundred times the 200 ohm node level} 2450 60 0 0 0.25 0.25 {}
