v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch
PMOS-input StrongARM latch with input swap and SR output} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=swap}
C {opin.sym} -400 -400 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=Mswap_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -500 0 0 {name=l1 sig_type=std_logic lab=swap}
C {lab_pin.sym} -80 -530 0 1 {name=l2 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 -470 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {swap inverter} -160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -500 0 0 {name=Mswap_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -500 0 0 {name=l5 sig_type=std_logic lab=swap}
C {lab_pin.sym} 250 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -470 0 1 {name=l7 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 250 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {swap inverter} 170 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=Mdirect_p_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -500 0 0 {name=l9 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 580 -530 0 1 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -470 0 1 {name=l11 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 580 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum, only charges the input gate} 500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 -500 0 0 {name=Mdirect_p_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -500 0 0 {name=l13 sig_type=std_logic lab=swap}
C {lab_pin.sym} 910 -530 0 1 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 910 -470 0 1 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 910 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half for levels near 1 V} 830 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -500 0 0 {name=Mcross_p_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -500 0 0 {name=l17 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1240 -530 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 -470 0 1 {name=l19 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1240 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum, only charges the input gate} 1160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -500 0 0 {name=Mcross_p_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 -500 0 0 {name=l21 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1570 -530 0 1 {name=l22 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1570 -470 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1570 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS half for levels near 1 V} 1490 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -240 0 0 {name=Mdirect_n_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -240 0 0 {name=l25 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -80 -270 0 1 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} -80 -210 0 1 {name=l27 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -80 -240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum, only charges the input gate} -160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -240 0 0 {name=Mdirect_n_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -240 0 0 {name=l29 sig_type=std_logic lab=swap}
C {lab_pin.sym} 250 -270 0 1 {name=l30 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 250 -210 0 1 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 250 -240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half for levels near 1 V} 170 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=Mcross_n_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -240 0 0 {name=l33 sig_type=std_logic lab=swap}
C {lab_pin.sym} 580 -270 0 1 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -210 0 1 {name=l35 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 580 -240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum, only charges the input gate} 500 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 -240 0 0 {name=Mcross_n_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -240 0 0 {name=l37 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 910 -270 0 1 {name=l38 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 910 -210 0 1 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 910 -240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS half for levels near 1 V} 830 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -240 0 0 {name=Mclk_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -240 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 -270 0 1 {name=l42 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1240 -210 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -240 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clock inverter, drives tail and resets} 1160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -240 0 0 {name=Mclk_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 -240 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1570 -270 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 -210 0 1 {name=l47 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1570 -240 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {clock inverter, drives tail and resets} 1490 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 20 0 0 {name=Mtail L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 20 0 0 {name=l49 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -80 -10 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 50 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 20 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {weak tail, pair integrates in moderate inversion} -160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 20 0 0 {name=Min_p L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 20 0 0 {name=l53 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 250 -10 0 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 250 50 0 1 {name=l55 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 250 20 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS pair for inputs near ground, 8 um2 for offset} 170 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 20 0 0 {name=Min_n L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 20 0 0 {name=l57 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 580 -10 0 1 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 50 0 1 {name=l59 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 580 20 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matched to Min_p} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 20 0 0 {name=Mlatch_p L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 20 0 0 {name=l61 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 910 -10 0 1 {name=l62 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 910 50 0 1 {name=l63 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 910 20 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, L of 0.3 for matching} 830 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 20 0 0 {name=Mlatch_n L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l65 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1240 -10 0 1 {name=l66 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 1240 50 0 1 {name=l67 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1240 20 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {matched to Mlatch_p} 1160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 20 0 0 {name=Mhold_p L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 20 0 0 {name=l69 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1570 -10 0 1 {name=l70 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1570 50 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 20 0 1 {name=l72 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, L of 0.3 for matching} 1490 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 280 0 0 {name=Mhold_n L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 280 0 0 {name=l73 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} -80 250 0 1 {name=l74 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} -80 310 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 280 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matched to Mhold_p} -160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 280 0 0 {name=Mreset_lp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 280 0 0 {name=l77 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 250 250 0 1 {name=l78 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 250 310 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 280 0 1 {name=l80 sig_type=std_logic lab=vss}
T {resets the output low} 170 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=Mreset_ln L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 280 0 0 {name=l81 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 580 250 0 1 {name=l82 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 580 310 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 280 0 1 {name=l84 sig_type=std_logic lab=vss}
T {resets the output low} 500 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 890 280 0 0 {name=Mreset_sp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 280 0 0 {name=l85 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 910 250 0 1 {name=l86 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 910 310 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 280 0 1 {name=l88 sig_type=std_logic lab=vss}
T {clears the pair drain, no memory} 830 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 280 0 0 {name=Mreset_sn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 280 0 0 {name=l89 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1240 250 0 1 {name=l90 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 1240 310 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 280 0 1 {name=l92 sig_type=std_logic lab=vss}
T {clears the pair drain, no memory} 1160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 280 0 0 {name=Mbuf_pn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 280 0 0 {name=l93 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1570 250 0 1 {name=l94 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1570 310 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 280 0 1 {name=l96 sig_type=std_logic lab=vss}
T {equal load on both latch nodes} 1490 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 540 0 0 {name=Mbuf_pp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 540 0 0 {name=l97 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} -80 510 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 570 0 1 {name=l99 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -80 540 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {equal load on both latch nodes} -160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 540 0 0 {name=Mbuf_nn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 540 0 0 {name=l101 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 250 510 0 1 {name=l102 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 250 570 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 540 0 1 {name=l104 sig_type=std_logic lab=vss}
T {equal load on both latch nodes} 170 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=Mbuf_np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 540 0 0 {name=l105 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 580 510 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 570 0 1 {name=l107 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 580 540 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {equal load on both latch nodes} 500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 890 540 0 0 {name=Mnand_q1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 540 0 0 {name=l109 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 910 510 0 1 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 910 570 0 1 {name=l111 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 910 540 0 1 {name=l112 sig_type=std_logic lab=vss}
T {NAND gate of the SR latch, series NMOS} 830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 540 0 0 {name=Mnand_q2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 540 0 0 {name=l113 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1240 510 0 1 {name=l114 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1240 570 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 540 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NAND gate of the SR latch, series NMOS} 1160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 540 0 0 {name=Mnand_q3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 540 0 0 {name=l117 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1570 510 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 570 0 1 {name=l119 sig_type=std_logic lab=q}
C {lab_pin.sym} 1570 540 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {NAND gate of the SR latch} 1490 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 800 0 0 {name=Mnand_q4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 800 0 0 {name=l121 sig_type=std_logic lab=q_b}
C {lab_pin.sym} -80 770 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 830 0 1 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} -80 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {NAND gate of the SR latch} -160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 800 0 0 {name=Mnand_b1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 800 0 0 {name=l125 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 250 770 0 1 {name=l126 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 250 830 0 1 {name=l127 sig_type=std_logic lab=q_b_mid}
C {lab_pin.sym} 250 800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {NAND gate of the SR latch, series NMOS} 170 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=Mnand_b2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 800 0 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 770 0 1 {name=l130 sig_type=std_logic lab=q_b_mid}
C {lab_pin.sym} 580 830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {NAND gate of the SR latch, series NMOS} 500 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 800 0 0 {name=Mnand_b3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 800 0 0 {name=l133 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 910 770 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 830 0 1 {name=l135 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 910 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {NAND gate of the SR latch} 830 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 800 0 0 {name=Mnand_b4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 800 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 1240 770 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 830 0 1 {name=l139 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1240 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {NAND gate of the SR latch} 1160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 800 0 0 {name=Mout_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 800 0 0 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 1570 770 0 1 {name=l142 sig_type=std_logic lab=out}
C {lab_pin.sym} 1570 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 800 0 1 {name=l144 sig_type=std_logic lab=vss}
T {output inverter, drives the logic buffer} 1490 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1060 0 0 {name=Mout_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 1060 0 0 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} -80 1030 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 1090 0 1 {name=l147 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 1060 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {output inverter, drives the logic buffer} -160 1110 0 0 0.2 0.2 {}
C {capa.sym} 230 1060 0 0 {name=Cw_gate_p m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 230 1030 0 1 {name=l149 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 230 1090 0 1 {name=l150 sig_type=std_logic lab=vss}
T {gate_p: wire load estimate} 170 1110 0 0 0.2 0.2 {}
C {capa.sym} 560 1060 0 0 {name=Cw_gate_n m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1030 0 1 {name=l151 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 560 1090 0 1 {name=l152 sig_type=std_logic lab=vss}
T {gate_n: wire load estimate} 500 1110 0 0 0.2 0.2 {}
C {capa.sym} 890 1060 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 890 1030 0 1 {name=l153 sig_type=std_logic lab=tail}
C {lab_pin.sym} 890 1090 0 1 {name=l154 sig_type=std_logic lab=vss}
T {tail: wire load estimate} 830 1110 0 0 0.2 0.2 {}
C {capa.sym} 1220 1060 0 0 {name=Cw_stage_p m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 1030 0 1 {name=l155 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 1220 1090 0 1 {name=l156 sig_type=std_logic lab=vss}
T {stage_p: wire load estimate} 1160 1110 0 0 0.2 0.2 {}
C {capa.sym} 1550 1060 0 0 {name=Cw_stage_n m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1550 1030 0 1 {name=l157 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 1550 1090 0 1 {name=l158 sig_type=std_logic lab=vss}
T {stage_n: wire load estimate} 1490 1110 0 0 0.2 0.2 {}
C {capa.sym} -100 1320 0 0 {name=Cw_latch_p m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 1290 0 1 {name=l159 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} -100 1350 0 1 {name=l160 sig_type=std_logic lab=vss}
T {latch_p: wire load estimate} -160 1370 0 0 0.2 0.2 {}
C {capa.sym} 230 1320 0 0 {name=Cw_latch_n m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 230 1290 0 1 {name=l161 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 230 1350 0 1 {name=l162 sig_type=std_logic lab=vss}
T {latch_n: wire load estimate} 170 1370 0 0 0.2 0.2 {}
C {capa.sym} 560 1320 0 0 {name=Cw_set_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1290 0 1 {name=l163 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 560 1350 0 1 {name=l164 sig_type=std_logic lab=vss}
T {set_b: wire load estimate} 500 1370 0 0 0.2 0.2 {}
C {capa.sym} 890 1320 0 0 {name=Cw_reset_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 890 1290 0 1 {name=l165 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 890 1350 0 1 {name=l166 sig_type=std_logic lab=vss}
T {reset_b: wire load estimate} 830 1370 0 0 0.2 0.2 {}
C {capa.sym} 1220 1320 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 1290 0 1 {name=l167 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1350 0 1 {name=l168 sig_type=std_logic lab=vss}
T {q: wire load estimate} 1160 1370 0 0 0.2 0.2 {}
C {capa.sym} 1550 1320 0 0 {name=Cw_q_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1550 1290 0 1 {name=l169 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1550 1350 0 1 {name=l170 sig_type=std_logic lab=vss}
T {q_b: wire load estimate} 1490 1370 0 0 0.2 0.2 {}
C {capa.sym} -100 1580 0 0 {name=Cw_clk_b m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 1550 0 1 {name=l171 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -100 1610 0 1 {name=l172 sig_type=std_logic lab=vss}
T {clk_b: wire load estimate} -160 1630 0 0 0.2 0.2 {}
C {capa.sym} 230 1580 0 0 {name=Cw_swap_b m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 230 1550 0 1 {name=l173 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 230 1610 0 1 {name=l174 sig_type=std_logic lab=vss}
T {swap_b: wire load estimate} 170 1630 0 0 0.2 0.2 {}
C {capa.sym} 560 1580 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1550 0 1 {name=l175 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 1610 0 1 {name=l176 sig_type=std_logic lab=vss}
T {out: wire load estimate} 500 1630 0 0 0.2 0.2 {}
