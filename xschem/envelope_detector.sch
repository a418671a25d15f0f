v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envelope_detector.sch
Source-follower peak detector with two sample-and-holds} -120 -260 0 0 0.4 0.4 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {ipin.sym} -120 420 0 0 {name=p2 lab=enable}
C {ipin.sym} -120 910 0 0 {name=p3 lab=sample_a}
C {ipin.sym} 520 910 0 0 {name=p4 lab=sample_b}
C {opin.sym} 1680 180 0 0 {name=p5 lab=out_a}
C {opin.sym} 1680 620 0 0 {name=p6 lab=out_b}
C {iopin.sym} -120 800 0 1 {name=p7 lab=vdd}
C {iopin.sym} -120 1020 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mfollow L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion near 25 uA, sharp peak response} -120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 90 0 0 {name=Cpeak model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF, ripple 10 to 40
mV pp near the notch} 180 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 260 0 0 {name=Rbias L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
T {15 kohm, decay of 30
ns with the holds} 140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=Mfoot L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {opens the bias when disabled} -120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 60 3 0 {name=Rfilt_a L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
T {20 kohm, 10 ns with the
hold, ripple under 1 mV} 560 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 500 3 0 {name=Rfilt_b L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
T {same as Rfilt_a} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Minva_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate drive of
the PMOS half} -40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=Minva_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate drive of the PMOS half} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=Minvb_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as Minva_n} 600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 860 0 0 {name=Minvb_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as Minva_p} 600 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 120 0 0 {name=Mpass_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, charge under 1 fC} 820 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 120 2 1 {name=Mpass_ap L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes levels near 1 V} 1140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=Mpass_bn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as Mpass_an} 820 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 560 2 1 {name=Mpass_bp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as Mpass_ap} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 210 0 0 {name=Chold_a model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, ten times the
comparator input and
swap} 1360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 650 0 0 {name=Chold_b model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {equal to Chold_a} 1360 720 0 0 0.2 0.2 {}
C {capa.sym} 340 90 0 0 {name=Cw_peak m=1 value=10f footprint=1206 device="wire load"}
T {peak: wire
load estimate} 320 170 0 0 0.2 0.2 {}
C {capa.sym} 1580 210 0 0 {name=Cw_out_a m=1 value=10f footprint=1206 device="wire load"}
T {out_a: wire
load estimate} 1540 280 0 0 0.2 0.2 {}
C {capa.sym} 1580 650 0 0 {name=Cw_out_b m=1 value=10f footprint=1206 device="wire load"}
T {out_b: wire
load estimate} 1540 720 0 0 0.2 0.2 {}
C {capa.sym} 640 110 0 0 {name=Cw_track_a m=1 value=2f footprint=1206 device="wire load"}
T {track_a: wire
load estimate} 600 220 0 0 0.2 0.2 {}
C {capa.sym} 640 550 0 0 {name=Cw_track_b m=1 value=2f footprint=1206 device="wire load"}
T {track_b: wire
load estimate} 600 660 0 0 0.2 0.2 {}
C {capa.sym} 240 360 0 0 {name=Cw_foot m=1 value=1f footprint=1206 device="wire load"}
T {foot: wire load estimate} 200 440 0 0 0.2 0.2 {}
C {capa.sym} 180 960 0 0 {name=Cw_sample_a_b m=1 value=2f footprint=1206 device="wire load"}
T {sample_a_b: wire
load estimate} 140 1040 0 0 0.2 0.2 {}
C {capa.sym} 820 960 0 0 {name=Cw_sample_b_b m=1 value=2f footprint=1206 device="wire load"}
T {sample_b_b: wire
load estimate} 780 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 110 60 0 0 {name=l3 sig_type=std_logic lab=peak}
C {lab_pin.sym} 240 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 140 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 260 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 410 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 110 330 0 0 {name=l8 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 470 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 420 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 770 60 0 0 {name=l13 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 800 120 0 0 {name=l14 sig_type=std_logic lab=sample_a}
C {lab_pin.sym} 1180 120 0 0 {name=l15 sig_type=std_logic lab=sample_a_b}
C {lab_pin.sym} 970 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 540 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 770 500 0 0 {name=l22 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 800 560 0 0 {name=l23 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1180 560 0 0 {name=l24 sig_type=std_logic lab=sample_b_b}
C {lab_pin.sym} 970 560 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 560 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 700 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 700 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 910 0 1 {name=l29 sig_type=std_logic lab=sample_a_b}
C {lab_pin.sym} 900 910 0 1 {name=l30 sig_type=std_logic lab=sample_b_b}
N -120 0 -20 0 {lab=in}
N 20 -50 20 -30 {lab=vdd}
N 20 0 120 0 {lab=vss}
N 20 30 20 60 {lab=peak}
N 20 60 240 60 {lab=peak}
N 240 60 340 60 {lab=peak}
N 340 60 420 60 {lab=peak}
N 420 60 490 60 {lab=peak}
N 240 120 240 140 {lab=vss}
N 340 120 340 140 {lab=vss}
N 20 60 20 230 {lab=peak}
N 20 290 20 330 {lab=foot}
N 20 330 20 390 {lab=foot}
N 20 330 240 330 {lab=foot}
N 240 390 240 410 {lab=vss}
N -120 420 -20 420 {lab=enable}
N 20 450 20 470 {lab=vss}
N 20 420 110 420 {lab=vss}
N 520 80 520 100 {lab=vss}
N 550 60 640 60 {lab=track_a}
N 640 60 860 60 {lab=track_a}
N 860 60 1260 60 {lab=track_a}
N 860 60 860 90 {lab=track_a}
N 1260 60 1260 90 {lab=track_a}
N 640 60 640 80 {lab=track_a}
N 640 140 640 160 {lab=vss}
N 800 120 820 120 {lab=sample_a}
N 1180 120 1220 120 {lab=sample_a_b}
N 860 120 970 120 {lab=vss}
N 1260 120 1370 120 {lab=vdd}
N 860 150 860 180 {lab=out_a}
N 860 180 1260 180 {lab=out_a}
N 1260 150 1260 180 {lab=out_a}
N 1260 180 1440 180 {lab=out_a}
N 1440 180 1580 180 {lab=out_a}
N 1580 180 1680 180 {lab=out_a}
N 1440 240 1440 260 {lab=vss}
N 1580 240 1580 260 {lab=vss}
N 420 60 420 500 {lab=peak}
N 420 500 490 500 {lab=peak}
N 520 520 520 540 {lab=vss}
N 550 500 640 500 {lab=track_b}
N 640 500 860 500 {lab=track_b}
N 860 500 1260 500 {lab=track_b}
N 860 500 860 530 {lab=track_b}
N 1260 500 1260 530 {lab=track_b}
N 640 500 640 520 {lab=track_b}
N 640 580 640 600 {lab=vss}
N 800 560 820 560 {lab=sample_b}
N 1180 560 1220 560 {lab=sample_b_b}
N 860 560 970 560 {lab=vss}
N 1260 560 1370 560 {lab=vdd}
N 860 590 860 620 {lab=out_b}
N 860 620 1260 620 {lab=out_b}
N 1260 590 1260 620 {lab=out_b}
N 1260 620 1440 620 {lab=out_b}
N 1440 620 1580 620 {lab=out_b}
N 1580 620 1680 620 {lab=out_b}
N 1440 680 1440 700 {lab=vss}
N 1580 680 1580 700 {lab=vss}
N -20 860 -20 910 {lab=sample_a}
N -20 910 -20 960 {lab=sample_a}
N 20 890 20 910 {lab=sample_a_b}
N 20 910 20 930 {lab=sample_a_b}
N 20 800 20 830 {lab=vdd}
N 20 860 110 860 {lab=vdd}
N 110 800 110 860 {lab=vdd}
N 20 990 20 1020 {lab=vss}
N 20 960 130 960 {lab=vss}
N 130 960 130 1020 {lab=vss}
N -120 910 -20 910 {lab=sample_a}
N 20 910 180 910 {lab=sample_a_b}
N 180 910 260 910 {lab=sample_a_b}
N 180 910 180 930 {lab=sample_a_b}
N 180 990 180 1020 {lab=vss}
N 620 860 620 910 {lab=sample_b}
N 620 910 620 960 {lab=sample_b}
N 660 890 660 910 {lab=sample_b_b}
N 660 910 660 930 {lab=sample_b_b}
N 660 800 660 830 {lab=vdd}
N 660 860 750 860 {lab=vdd}
N 750 800 750 860 {lab=vdd}
N 660 990 660 1020 {lab=vss}
N 660 960 770 960 {lab=vss}
N 770 960 770 1020 {lab=vss}
N 520 910 620 910 {lab=sample_b}
N 660 910 820 910 {lab=sample_b_b}
N 820 910 900 910 {lab=sample_b_b}
N 820 910 820 930 {lab=sample_b_b}
N 820 990 820 1020 {lab=vss}
N -120 800 20 800 {lab=vdd}
N 20 800 110 800 {lab=vdd}
N 110 800 660 800 {lab=vdd}
N 660 800 750 800 {lab=vdd}
N -120 1020 20 1020 {lab=vss}
N 20 1020 130 1020 {lab=vss}
N 130 1020 180 1020 {lab=vss}
N 180 1020 660 1020 {lab=vss}
N 660 1020 770 1020 {lab=vss}
N 770 1020 820 1020 {lab=vss}
