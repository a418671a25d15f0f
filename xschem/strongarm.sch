v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch
PMOS-input StrongARM latch with input swap and SR output} -1360 -260 0 0 0.4 0.4 {}
C {ipin.sym} -1360 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1360 240 0 0 {name=p2 lab=inn}
C {ipin.sym} -1360 970 0 0 {name=p3 lab=clk}
C {ipin.sym} -1360 650 0 0 {name=p4 lab=swap}
C {opin.sym} 2760 660 0 0 {name=p5 lab=out}
C {iopin.sym} -1360 1400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1360 1440 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1160 700 0 0 {name=Mswap_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swap inverter} -1200 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1160 600 0 0 {name=Mswap_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {swap inverter} -1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 60 0 0 {name=Mdirect_p_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, only charges the input gate} -1180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 60 2 1 {name=Mdirect_p_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS half for levels near 1 V} -860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 300 0 0 {name=Mcross_p_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, only charges the input gate} -1180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 300 2 1 {name=Mcross_p_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS half for levels near 1 V} -860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 60 0 1 {name=Mdirect_n_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, only charges the input gate} 1820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 60 2 0 {name=Mdirect_n_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS half for levels near 1 V} 1500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 1 {name=Mcross_n_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, only charges the input gate} 1820 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 300 2 0 {name=Mcross_n_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS half for levels near 1 V} 1500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 1020 0 0 {name=Mclk_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock inverter, drives tail and resets} -1200 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1160 920 0 0 {name=Mclk_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock inverter, drives tail and resets} -1060 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=Mtail L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak tail, pair integrates
in moderate inversion} -120 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=Min_p L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS pair for inputs near
ground, 8 um2 for offset} -540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 120 0 1 {name=Min_n L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to Min_p} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 280 0 1 {name=Mlatch_p L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS, L
of 0.3 for matching} 80 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 280 0 0 {name=Mlatch_n L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to Mlatch_p} 250 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 460 0 1 {name=Mhold_p L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross-coupled NMOS, L
of 0.3 for matching} 80 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 460 0 0 {name=Mhold_n L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to Mhold_p} 250 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 460 0 1 {name=Mreset_lp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {resets the output low} -500 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 460 0 0 {name=Mreset_ln L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {resets the output low} 820 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 230 0 0 {name=Mreset_sp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears the pair
drain, no memory} -480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 230 0 0 {name=Mreset_sn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears the pair
drain, no memory} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=Mbuf_pn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal load on both latch nodes} 1220 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=Mbuf_pp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal load on both latch nodes} 1220 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 720 0 0 {name=Mbuf_nn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal load on both latch nodes} 1220 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 620 0 0 {name=Mbuf_np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal load on both latch nodes} 1220 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=Mnand_q1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch, series NMOS} 2080 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 860 0 0 {name=Mnand_q2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch, series NMOS} 2080 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=Mnand_q3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch} 1860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 600 0 0 {name=Mnand_q4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch} 2100 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1220 0 0 {name=Mnand_b1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch, series NMOS} 2080 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1320 0 0 {name=Mnand_b2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch, series NMOS} 2080 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1060 0 0 {name=Mnand_b3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch} 1860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1060 0 0 {name=Mnand_b4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND gate of the SR latch} 2100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 720 0 0 {name=Mout_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter, drives
the logic buffer} 2440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 600 0 0 {name=Mout_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter, drives the logic buffer} 2440 520 0 0 0.2 0.2 {}
C {capa.sym} -520 170 0 0 {name=Cw_gate_p m=1 value=3f footprint=1206 device="wire load"}
T {gate_p: wire
load estimate} -560 240 0 0 0.2 0.2 {}
C {capa.sym} 1120 170 0 0 {name=Cw_gate_n m=1 value=3f footprint=1206 device="wire load"}
T {gate_n: wire
load estimate} 1080 240 0 0 0.2 0.2 {}
C {capa.sym} 300 90 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire load"}
T {tail: wire
load estimate} 280 160 0 0 0.2 0.2 {}
C {capa.sym} -180 230 0 0 {name=Cw_stage_p m=1 value=2f footprint=1206 device="wire load"}
T {stage_p: wire
load estimate} -220 300 0 0 0.2 0.2 {}
C {capa.sym} 640 230 0 0 {name=Cw_stage_n m=1 value=2f footprint=1206 device="wire load"}
T {stage_n: wire
load estimate} 600 300 0 0 0.2 0.2 {}
C {capa.sym} -160 430 0 0 {name=Cw_latch_p m=1 value=3f footprint=1206 device="wire load"}
T {latch_p: wire
load estimate} -200 500 0 0 0.2 0.2 {}
C {capa.sym} 640 430 0 0 {name=Cw_latch_n m=1 value=3f footprint=1206 device="wire load"}
T {latch_n: wire
load estimate} 600 500 0 0 0.2 0.2 {}
C {capa.sym} 1460 1000 0 0 {name=Cw_set_b m=1 value=2f footprint=1206 device="wire load"}
T {set_b: wire
load estimate} 1420 1070 0 0 0.2 0.2 {}
C {capa.sym} 1460 720 0 0 {name=Cw_reset_b m=1 value=2f footprint=1206 device="wire load"}
T {reset_b: wire
load estimate} 1420 790 0 0 0.2 0.2 {}
C {capa.sym} 2380 710 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="wire load"}
T {q: wire load
estimate} 2340 780 0 0 0.2 0.2 {}
C {capa.sym} 2320 1170 0 0 {name=Cw_q_b m=1 value=2f footprint=1206 device="wire load"}
T {q_b: wire
load estimate} 2280 1240 0 0 0.2 0.2 {}
C {capa.sym} -960 1020 0 0 {name=Cw_clk_b m=1 value=5f footprint=1206 device="wire load"}
T {clk_b: wire
load estimate} -920 1090 0 0 0.2 0.2 {}
C {capa.sym} -960 700 0 0 {name=Cw_swap_b m=1 value=3f footprint=1206 device="wire load"}
T {swap_b: wire
load estimate} -1000 770 0 0 0.2 0.2 {}
C {capa.sym} 2680 690 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="wire load"}
T {out: wire
load estimate} 2640 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 300 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 60 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 110 120 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -70 280 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 280 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -70 460 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 510 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 550 460 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 280 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 230 0 0 {name=l16 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 880 280 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 230 0 0 {name=l19 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 880 510 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 460 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 460 0 0 {name=l22 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -360 510 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 460 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 460 0 1 {name=l25 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -180 280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 280 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 480 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} -40 200 0 0 {name=l30 sig_type=std_logic lab=stage_p}
C {lab_wire.sym} 600 200 0 0 {name=l31 sig_type=std_logic lab=stage_n}
C {lab_wire.sym} -40 400 0 0 {name=l32 sig_type=std_logic lab=latch_p}
C {lab_wire.sym} 600 400 0 0 {name=l33 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} -1200 60 0 0 {name=l34 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -800 60 0 0 {name=l35 sig_type=std_logic lab=swap}
C {lab_pin.sym} -1030 60 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -630 60 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 300 0 0 {name=l38 sig_type=std_logic lab=swap}
C {lab_pin.sym} -800 300 0 0 {name=l39 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -1030 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -630 300 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 220 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} -400 120 0 0 {name=l43 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1960 60 0 1 {name=l44 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1560 60 0 1 {name=l45 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1790 60 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 60 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 300 0 1 {name=l48 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1560 300 0 1 {name=l49 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1790 300 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 300 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 120 0 0 {name=l53 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2080 0 0 1 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2080 240 0 1 {name=l55 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1140 550 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1050 600 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 750 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1030 700 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -960 750 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 650 0 1 {name=l61 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} -1140 870 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1050 920 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 1070 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1050 1020 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -960 1070 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 970 0 1 {name=l67 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1280 570 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 620 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 770 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 720 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 850 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 900 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1050 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 1000 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 770 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 670 0 1 {name=l77 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1460 1050 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 950 0 1 {name=l79 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1920 550 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2010 600 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 550 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 600 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 760 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 910 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2030 860 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 600 0 0 {name=l87 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2100 600 0 0 {name=l88 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1860 760 0 0 {name=l89 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1860 860 0 0 {name=l90 sig_type=std_logic lab=q_b}
C {lab_wire.sym} 2060 660 0 0 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 1010 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2010 1060 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 1010 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 1060 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 1220 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1370 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2030 1320 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1060 0 0 {name=l99 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2100 1060 0 0 {name=l100 sig_type=std_logic lab=q}
C {lab_pin.sym} 1860 1220 0 0 {name=l101 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1860 1320 0 0 {name=l102 sig_type=std_logic lab=q}
C {lab_wire.sym} 2060 1120 0 0 {name=l103 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 2380 760 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1220 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 550 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2590 600 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 770 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2610 720 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 740 0 1 {name=l110 sig_type=std_logic lab=vss}
N 240 -50 240 -30 {lab=vdd}
N 240 0 320 0 {lab=vdd}
N 180 0 200 0 {lab=clk_b}
N 240 30 240 60 {lab=tail}
N 20 60 20 90 {lab=tail}
N 20 60 240 60 {lab=tail}
N 240 60 300 60 {lab=tail}
N 300 60 460 60 {lab=tail}
N 460 60 460 90 {lab=tail}
N 300 120 300 140 {lab=vss}
N 20 120 110 120 {lab=vdd}
N 370 120 460 120 {lab=vdd}
N -70 280 20 280 {lab=vdd}
N 460 280 550 280 {lab=vdd}
N 20 490 20 510 {lab=vss}
N -70 460 20 460 {lab=vss}
N 460 490 460 510 {lab=vss}
N 460 460 550 460 {lab=vss}
N 20 150 20 200 {lab=stage_p}
N 20 200 20 250 {lab=stage_p}
N 460 150 460 200 {lab=stage_n}
N 460 200 460 250 {lab=stage_n}
N 20 310 20 330 {lab=latch_p}
N 20 330 20 400 {lab=latch_p}
N 20 400 20 430 {lab=latch_p}
N 460 310 460 360 {lab=latch_n}
N 460 360 460 400 {lab=latch_n}
N 460 400 460 430 {lab=latch_n}
N 60 280 60 360 {lab=latch_n}
N 60 360 60 460 {lab=latch_n}
N 420 280 420 330 {lab=latch_p}
N 420 330 420 460 {lab=latch_p}
N 20 330 420 330 {lab=latch_p}
N 60 360 460 360 {lab=latch_n}
N -340 260 -340 280 {lab=vss}
N -340 230 -230 230 {lab=vss}
N -400 230 -380 230 {lab=clk_b}
N 880 260 880 280 {lab=vss}
N 880 230 990 230 {lab=vss}
N 820 230 840 230 {lab=clk_b}
N 880 490 880 510 {lab=vss}
N 880 460 990 460 {lab=vss}
N 820 460 840 460 {lab=clk_b}
N -360 490 -360 510 {lab=vss}
N -470 460 -360 460 {lab=vss}
N -320 460 -300 460 {lab=clk_b}
N -340 200 -180 200 {lab=stage_p}
N -180 200 20 200 {lab=stage_p}
N 460 200 640 200 {lab=stage_n}
N 640 200 880 200 {lab=stage_n}
N -360 400 -220 400 {lab=latch_p}
N -220 400 -160 400 {lab=latch_p}
N -160 400 20 400 {lab=latch_p}
N -360 400 -360 430 {lab=latch_p}
N 460 400 640 400 {lab=latch_n}
N 640 400 880 400 {lab=latch_n}
N 880 400 880 430 {lab=latch_n}
N -180 260 -180 280 {lab=vss}
N 640 260 640 280 {lab=vss}
N -160 460 -160 480 {lab=vss}
N 640 460 640 480 {lab=vss}
N -1140 0 -1140 30 {lab=inp}
N -1140 0 -740 0 {lab=inp}
N -740 0 -740 30 {lab=inp}
N -1140 90 -1140 120 {lab=gate_p}
N -1140 120 -740 120 {lab=gate_p}
N -740 90 -740 120 {lab=gate_p}
N -1200 60 -1180 60 {lab=swap_b}
N -800 60 -780 60 {lab=swap}
N -1140 60 -1030 60 {lab=vss}
N -740 60 -630 60 {lab=vdd}
N -1140 240 -1140 270 {lab=inn}
N -1140 240 -740 240 {lab=inn}
N -740 240 -740 270 {lab=inn}
N -1140 330 -1140 360 {lab=gate_p}
N -1140 360 -740 360 {lab=gate_p}
N -740 330 -740 360 {lab=gate_p}
N -1200 300 -1180 300 {lab=swap}
N -800 300 -780 300 {lab=swap_b}
N -1140 300 -1030 300 {lab=vss}
N -740 300 -630 300 {lab=vdd}
N -740 120 -560 120 {lab=gate_p}
N -560 120 -560 360 {lab=gate_p}
N -740 360 -560 360 {lab=gate_p}
N -560 120 -520 120 {lab=gate_p}
N -520 120 -20 120 {lab=gate_p}
N -520 120 -520 140 {lab=gate_p}
N -520 200 -520 220 {lab=vss}
N -1360 0 -1140 0 {lab=inp}
N -1360 240 -1140 240 {lab=inn}
N 1500 0 1500 30 {lab=inn}
N 1500 0 1900 0 {lab=inn}
N 1900 0 1900 30 {lab=inn}
N 1500 90 1500 120 {lab=gate_n}
N 1500 120 1900 120 {lab=gate_n}
N 1900 90 1900 120 {lab=gate_n}
N 1940 60 1960 60 {lab=swap_b}
N 1540 60 1560 60 {lab=swap}
N 1790 60 1900 60 {lab=vss}
N 1390 60 1500 60 {lab=vdd}
N 1500 240 1500 270 {lab=inp}
N 1500 240 1900 240 {lab=inp}
N 1900 240 1900 270 {lab=inp}
N 1500 330 1500 360 {lab=gate_n}
N 1500 360 1900 360 {lab=gate_n}
N 1900 330 1900 360 {lab=gate_n}
N 1940 300 1960 300 {lab=swap}
N 1540 300 1560 300 {lab=swap_b}
N 1790 300 1900 300 {lab=vss}
N 1390 300 1500 300 {lab=vdd}
N 1320 120 1500 120 {lab=gate_n}
N 1320 120 1320 360 {lab=gate_n}
N 1320 360 1500 360 {lab=gate_n}
N 500 120 1120 120 {lab=gate_n}
N 1120 120 1320 120 {lab=gate_n}
N 1120 120 1120 140 {lab=gate_n}
N 1120 200 1120 220 {lab=vss}
N 1900 0 2080 0 {lab=inn}
N 1900 240 2080 240 {lab=inp}
N -1180 600 -1180 650 {lab=swap}
N -1180 650 -1180 700 {lab=swap}
N -1140 630 -1140 650 {lab=swap_b}
N -1140 650 -1140 670 {lab=swap_b}
N -1140 550 -1140 570 {lab=vdd}
N -1140 600 -1050 600 {lab=vdd}
N -1140 730 -1140 750 {lab=vss}
N -1140 700 -1030 700 {lab=vss}
N -1360 650 -1180 650 {lab=swap}
N -1140 650 -960 650 {lab=swap_b}
N -960 650 -880 650 {lab=swap_b}
N -960 650 -960 670 {lab=swap_b}
N -960 730 -960 750 {lab=vss}
N -1180 920 -1180 970 {lab=clk}
N -1180 970 -1180 1020 {lab=clk}
N -1140 950 -1140 970 {lab=clk_b}
N -1140 970 -1140 990 {lab=clk_b}
N -1140 870 -1140 890 {lab=vdd}
N -1140 920 -1050 920 {lab=vdd}
N -1140 1050 -1140 1070 {lab=vss}
N -1140 1020 -1050 1020 {lab=vss}
N -1360 970 -1180 970 {lab=clk}
N -1140 970 -960 970 {lab=clk_b}
N -960 970 -880 970 {lab=clk_b}
N -960 970 -960 990 {lab=clk_b}
N -960 1050 -960 1070 {lab=vss}
N 1240 620 1240 670 {lab=latch_n}
N 1240 670 1240 720 {lab=latch_n}
N 1280 650 1280 670 {lab=reset_b}
N 1280 670 1280 690 {lab=reset_b}
N 1240 900 1240 950 {lab=latch_p}
N 1240 950 1240 1000 {lab=latch_p}
N 1280 930 1280 950 {lab=set_b}
N 1280 950 1280 970 {lab=set_b}
N 1280 570 1280 590 {lab=vdd}
N 1280 620 1370 620 {lab=vdd}
N 1280 750 1280 770 {lab=vss}
N 1280 720 1390 720 {lab=vss}
N 1280 850 1280 870 {lab=vdd}
N 1280 900 1370 900 {lab=vdd}
N 1280 1030 1280 1050 {lab=vss}
N 1280 1000 1390 1000 {lab=vss}
N 880 400 1080 400 {lab=latch_n}
N 1080 400 1080 670 {lab=latch_n}
N 1080 670 1240 670 {lab=latch_n}
N -220 400 -220 1060 {lab=latch_p}
N -220 1060 1080 1060 {lab=latch_p}
N 1080 950 1080 1060 {lab=latch_p}
N 1080 950 1240 950 {lab=latch_p}
N 1280 670 1460 670 {lab=reset_b}
N 1460 670 1560 670 {lab=reset_b}
N 1460 670 1460 690 {lab=reset_b}
N 1460 750 1460 770 {lab=vss}
N 1280 950 1460 950 {lab=set_b}
N 1460 950 1560 950 {lab=set_b}
N 1460 950 1460 970 {lab=set_b}
N 1460 1030 1460 1050 {lab=vss}
N 1920 550 1920 570 {lab=vdd}
N 1920 600 2010 600 {lab=vdd}
N 2160 550 2160 570 {lab=vdd}
N 2160 600 2250 600 {lab=vdd}
N 1920 760 2030 760 {lab=vss}
N 1920 890 1920 910 {lab=vss}
N 1920 860 2030 860 {lab=vss}
N 1860 600 1880 600 {lab=set_b}
N 2100 600 2120 600 {lab=q_b}
N 1860 760 1880 760 {lab=set_b}
N 1860 860 1880 860 {lab=q_b}
N 1920 630 1920 660 {lab=q}
N 1920 660 1920 730 {lab=q}
N 2160 630 2160 660 {lab=q}
N 1920 660 2160 660 {lab=q}
N 2160 660 2320 660 {lab=q}
N 1920 790 1920 830 {}
N 1920 1010 1920 1030 {lab=vdd}
N 1920 1060 2010 1060 {lab=vdd}
N 2160 1010 2160 1030 {lab=vdd}
N 2160 1060 2250 1060 {lab=vdd}
N 1920 1220 2030 1220 {lab=vss}
N 1920 1350 1920 1370 {lab=vss}
N 1920 1320 2030 1320 {lab=vss}
N 1860 1060 1880 1060 {lab=reset_b}
N 2100 1060 2120 1060 {lab=q}
N 1860 1220 1880 1220 {lab=reset_b}
N 1860 1320 1880 1320 {lab=q}
N 1920 1090 1920 1120 {lab=q_b}
N 1920 1120 1920 1190 {lab=q_b}
N 2160 1090 2160 1120 {lab=q_b}
N 1920 1120 2160 1120 {lab=q_b}
N 2160 1120 2320 1120 {lab=q_b}
N 1920 1250 1920 1290 {}
N 2320 660 2380 660 {lab=q}
N 2380 660 2460 660 {lab=q}
N 2380 660 2380 680 {lab=q}
N 2380 740 2380 760 {lab=vss}
N 2320 1120 2320 1140 {lab=q_b}
N 2320 1200 2320 1220 {lab=vss}
N 2460 600 2460 660 {lab=q}
N 2460 660 2460 720 {lab=q}
N 2500 630 2500 660 {lab=out}
N 2500 660 2500 690 {lab=out}
N 2500 550 2500 570 {lab=vdd}
N 2500 600 2590 600 {lab=vdd}
N 2500 750 2500 770 {lab=vss}
N 2500 720 2610 720 {lab=vss}
N 2500 660 2680 660 {lab=out}
N 2680 660 2760 660 {lab=out}
N 2680 720 2680 740 {lab=vss}
