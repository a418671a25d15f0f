v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twoport.sch} -80 -420 0 0 0.5 0.5 {}
T {Four-path two-port N-path section with drivers} -80 -370 0 0 0.35 0.35 {}
T {Min, Mout: 75u gives about 12 ohm, against 200 ohm at Z0 = 100 ohm} 280 250 0 0 0.25 0.25 {}
T {C0-C3: 29 x 1.82 pF = 53 pF, with the 28 nH coil this keeps the fast corner's band under 18 MHz} 280 290 0 0 0.25 0.25 {}
T {Ra, Rb: 21k hold a and b at 0 V DC, a hundred times the 200 ohm node level} 1920 330 0 0 0.25 0.25 {}
C {iopin.sym} -80 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 2560 200 0 0 {name=p2 lab=b}
C {ipin.sym} 100 60 0 0 {name=p3 lab=ph0}
C {ipin.sym} 720 60 0 0 {name=p4 lab=ph1}
C {ipin.sym} 1340 60 0 0 {name=p5 lab=ph2}
C {ipin.sym} 1960 60 0 0 {name=p6 lab=ph3}
C {iopin.sym} -80 360 0 1 {name=p7 lab=vdd}
C {iopin.sym} -80 400 0 1 {name=p8 lab=vss}
C {phase_driver.sym} 160 60 0 0 {name=xdrv0}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Min0 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 2 1 {name=Mout0 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 90 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=30 MF=29 spiceprefix=X}
C {phase_driver.sym} 780 60 0 0 {name=xdrv1}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Min1 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 2 1 {name=Mout1 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 90 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=29 spiceprefix=X}
C {phase_driver.sym} 1400 60 0 0 {name=xdrv2}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=Min2 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 2 1 {name=Mout2 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 90 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=29 spiceprefix=X}
C {phase_driver.sym} 2020 60 0 0 {name=xdrv3}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=Min3 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 120 2 1 {name=Mout3 L=0.15 W=75 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 90 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=29 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -50 0 0 {name=Ra L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 230 0 0 {name=Rb L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 40 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 80 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 260 60 0 0 {name=l3 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 140 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 60 0 0 {name=l7 sig_type=std_logic lab=path0}
C {lab_pin.sym} 780 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 80 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 880 60 0 0 {name=l10 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1040 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1080 60 0 0 {name=l14 sig_type=std_logic lab=path1}
C {lab_pin.sym} 1400 40 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1500 60 0 0 {name=l17 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 140 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 60 0 0 {name=l21 sig_type=std_logic lab=path2}
C {lab_pin.sym} 2020 40 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 80 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2120 60 0 0 {name=l24 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 2280 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 120 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 140 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2320 60 0 0 {name=l28 sig_type=std_logic lab=path3}
C {lab_pin.sym} 0 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -50 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 280 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 230 0 0 {name=l32 sig_type=std_logic lab=vss}
N 100 60 140 60 {lab=ph0}
N 180 60 280 60 {lab=gate0}
N 280 0 280 60 {lab=gate0}
N 280 60 280 120 {lab=gate0}
N 320 -80 320 -30 {lab=a}
N 320 150 320 200 {lab=b}
N 320 0 420 0 {lab=vss}
N 320 120 420 120 {lab=vss}
N 320 30 320 60 {lab=path0}
N 320 60 320 90 {lab=path0}
N 560 120 560 140 {lab=vss}
N 320 60 560 60 {lab=path0}
N 720 60 760 60 {lab=ph1}
N 800 60 900 60 {lab=gate1}
N 900 0 900 60 {lab=gate1}
N 900 60 900 120 {lab=gate1}
N 940 -80 940 -30 {lab=a}
N 940 150 940 200 {lab=b}
N 940 0 1040 0 {lab=vss}
N 940 120 1040 120 {lab=vss}
N 940 30 940 60 {lab=path1}
N 940 60 940 90 {lab=path1}
N 1180 120 1180 140 {lab=vss}
N 940 60 1180 60 {lab=path1}
N 1340 60 1380 60 {lab=ph2}
N 1420 60 1520 60 {lab=gate2}
N 1520 0 1520 60 {lab=gate2}
N 1520 60 1520 120 {lab=gate2}
N 1560 -80 1560 -30 {lab=a}
N 1560 150 1560 200 {lab=b}
N 1560 0 1660 0 {lab=vss}
N 1560 120 1660 120 {lab=vss}
N 1560 30 1560 60 {lab=path2}
N 1560 60 1560 90 {lab=path2}
N 1800 120 1800 140 {lab=vss}
N 1560 60 1800 60 {lab=path2}
N 1960 60 2000 60 {lab=ph3}
N 2040 60 2140 60 {lab=gate3}
N 2140 0 2140 60 {lab=gate3}
N 2140 60 2140 120 {lab=gate3}
N 2180 -80 2180 -30 {lab=a}
N 2180 150 2180 200 {lab=b}
N 2180 0 2280 0 {lab=vss}
N 2180 120 2280 120 {lab=vss}
N 2180 30 2180 60 {lab=path3}
N 2180 60 2180 90 {lab=path3}
N 2420 120 2420 140 {lab=vss}
N 2180 60 2420 60 {lab=path3}
N 0 -20 0 0 {lab=vss}
N 2480 260 2480 280 {lab=vss}
N -80 -80 0 -80 {lab=a}
N 0 -80 320 -80 {lab=a}
N 320 -80 940 -80 {lab=a}
N 940 -80 1560 -80 {lab=a}
N 1560 -80 2180 -80 {lab=a}
N 320 200 940 200 {lab=b}
N 940 200 1560 200 {lab=b}
N 1560 200 2180 200 {lab=b}
N 2180 200 2480 200 {lab=b}
N 2480 200 2560 200 {lab=b}
