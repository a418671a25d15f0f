v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_buffer.sch
Two-inverter buffer for a logic input} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=in}
C {opin.sym} -400 -520 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=Mfirst_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -500 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -530 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -80 -470 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {one small gate load for the logic} -160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -500 0 0 {name=Mfirst_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -500 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 250 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -470 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 250 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS for equal edges} 170 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=Msecond_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -500 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 -530 0 1 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 -470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives four bank buffers and route, 60 fF} 500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 -500 0 0 {name=Msecond_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -500 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 910 -530 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 -470 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 910 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twice the NMOS for equal edges} 830 -450 0 0 0.2 0.2 {}
C {capa.sym} 1220 -500 0 0 {name=Cw_mid m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 -530 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 -470 0 1 {name=l18 sig_type=std_logic lab=vss}
T {mid: wire load estimate} 1160 -450 0 0 0.2 0.2 {}
C {capa.sym} 1550 -500 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1550 -530 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1550 -470 0 1 {name=l20 sig_type=std_logic lab=vss}
T {out: wire load estimate, route to the block} 1490 -450 0 0 0.2 0.2 {}
