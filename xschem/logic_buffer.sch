v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_buffer.sch
Two-inverter buffer for a logic input} -120 -260 0 0 0.4 0.4 {}
C {ipin.sym} -120 50 0 0 {name=p1 lab=in}
C {opin.sym} 560 50 0 0 {name=p2 lab=out}
C {iopin.sym} -120 -60 0 1 {name=p3 lab=vdd}
C {iopin.sym} -120 160 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mfirst_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one small gate
load for the logic} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mfirst_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS for equal edges} -40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Msecond_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives four bank buffers
and route, 60 fF} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Msecond_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS for equal edges} 260 -90 0 0 0.2 0.2 {}
C {capa.sym} 160 100 0 0 {name=Cw_mid m=1 value=1f footprint=1206 device="wire load"}
T {mid: wire
load estimate} 150 180 0 0 0.2 0.2 {}
C {capa.sym} 460 100 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="wire load"}
T {out: wire load estimate,
route to the block} 450 180 0 0 0.2 0.2 {}
C {lab_wire.sym} 120 50 0 0 {name=l1 sig_type=std_logic lab=mid}
N -20 0 -20 50 {lab=in}
N -20 50 -20 100 {lab=in}
N 20 30 20 50 {lab=mid}
N 20 50 20 70 {lab=mid}
N 280 0 280 50 {lab=mid}
N 280 50 280 100 {lab=mid}
N 320 30 320 50 {lab=out}
N 320 50 320 70 {lab=out}
N 20 -60 20 -30 {lab=vdd}
N 20 0 110 0 {lab=vdd}
N 110 -60 110 0 {lab=vdd}
N 20 130 20 160 {lab=vss}
N 20 100 120 100 {lab=vss}
N 120 100 120 160 {lab=vss}
N 320 -60 320 -30 {lab=vdd}
N 320 0 410 0 {lab=vdd}
N 410 -60 410 0 {lab=vdd}
N 320 130 320 160 {lab=vss}
N 320 100 410 100 {lab=vss}
N 410 100 410 160 {lab=vss}
N -120 50 -20 50 {lab=in}
N 20 50 160 50 {lab=mid}
N 160 50 280 50 {lab=mid}
N 160 130 160 160 {lab=vss}
N 160 50 160 70 {lab=mid}
N 320 50 460 50 {lab=out}
N 460 50 560 50 {lab=out}
N 460 130 460 160 {lab=vss}
N 460 50 460 70 {lab=out}
N -120 -60 20 -60 {lab=vdd}
N 20 -60 110 -60 {lab=vdd}
N 110 -60 320 -60 {lab=vdd}
N 320 -60 410 -60 {lab=vdd}
N -120 160 20 160 {lab=vss}
N 20 160 120 160 {lab=vss}
N 120 160 160 160 {lab=vss}
N 160 160 320 160 {lab=vss}
N 320 160 410 160 {lab=vss}
N 410 160 460 160 {lab=vss}
