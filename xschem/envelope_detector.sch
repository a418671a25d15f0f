v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envelope_detector.sch
Source-follower peak detector with two sample-and-holds} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=enable}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=sample_a}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=sample_b}
C {opin.sym} -400 -400 0 0 {name=p5 lab=out_a}
C {opin.sym} -400 -360 0 0 {name=p6 lab=out_b}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=Mfollow L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -500 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -530 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -470 0 1 {name=l3 sig_type=std_logic lab=peak}
C {lab_pin.sym} -80 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion near 25 uA, sharp peak response} -160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 -500 0 0 {name=Cpeak model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 230 -530 0 1 {name=l5 sig_type=std_logic lab=peak}
C {lab_pin.sym} 230 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
T {1 pF, ripple 10 to 40 mV pp near the notch} 170 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -500 0 0 {name=Rbias L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -530 0 1 {name=l7 sig_type=std_logic lab=peak}
C {lab_pin.sym} 560 -470 0 1 {name=l8 sig_type=std_logic lab=foot}
C {lab_pin.sym} 540 -500 0 0 {name=l9 sig_type=std_logic lab=vss}
T {15 kohm, decay of 30 ns with the holds} 500 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 890 -500 0 0 {name=Mfoot L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -500 0 0 {name=l10 sig_type=std_logic lab=enable}
C {lab_pin.sym} 910 -530 0 1 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 910 -470 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 -500 0 1 {name=l13 sig_type=std_logic lab=vss}
T {opens the bias when disabled} 830 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -500 0 0 {name=Rfilt_a L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -530 0 1 {name=l14 sig_type=std_logic lab=peak}
C {lab_pin.sym} 1220 -470 0 1 {name=l15 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 1200 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
T {20 kohm, 10 ns with the hold, ripple under 1 mV} 1160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 -500 0 0 {name=Rfilt_b L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1550 -530 0 1 {name=l17 sig_type=std_logic lab=peak}
C {lab_pin.sym} 1550 -470 0 1 {name=l18 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1530 -500 0 0 {name=l19 sig_type=std_logic lab=vss}
T {same as Rfilt_a} 1490 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -240 0 0 {name=Minva_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -240 0 0 {name=l20 sig_type=std_logic lab=sample_a}
C {lab_pin.sym} -80 -270 0 1 {name=l21 sig_type=std_logic lab=sample_a_b}
C {lab_pin.sym} -80 -210 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -240 0 1 {name=l23 sig_type=std_logic lab=vss}
T {gate drive of the PMOS half} -160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -240 0 0 {name=Minva_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 -240 0 0 {name=l24 sig_type=std_logic lab=sample_a}
C {lab_pin.sym} 250 -270 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -210 0 1 {name=l26 sig_type=std_logic lab=sample_a_b}
C {lab_pin.sym} 250 -240 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {gate drive of the PMOS half} 170 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=Minvb_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -240 0 0 {name=l28 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 580 -270 0 1 {name=l29 sig_type=std_logic lab=sample_b_b}
C {lab_pin.sym} 580 -210 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -240 0 1 {name=l31 sig_type=std_logic lab=vss}
T {same as Minva_n} 500 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 890 -240 0 0 {name=Minvb_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -240 0 0 {name=l32 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 910 -270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 -210 0 1 {name=l34 sig_type=std_logic lab=sample_b_b}
C {lab_pin.sym} 910 -240 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {same as Minva_p} 830 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -240 0 0 {name=Mpass_an L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -240 0 0 {name=l36 sig_type=std_logic lab=sample_a}
C {lab_pin.sym} 1240 -270 0 1 {name=l37 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 1240 -210 0 1 {name=l38 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 1240 -240 0 1 {name=l39 sig_type=std_logic lab=vss}
T {minimum, charge under 1 fC} 1160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -240 0 0 {name=Mpass_ap L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 -240 0 0 {name=l40 sig_type=std_logic lab=sample_a_b}
C {lab_pin.sym} 1570 -270 0 1 {name=l41 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 1570 -210 0 1 {name=l42 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 1570 -240 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {passes levels near 1 V} 1490 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 20 0 0 {name=Mpass_bn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 20 0 0 {name=l44 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -80 -10 0 1 {name=l45 sig_type=std_logic lab=track_b}
C {lab_pin.sym} -80 50 0 1 {name=l46 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -80 20 0 1 {name=l47 sig_type=std_logic lab=vss}
T {same as Mpass_an} -160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 20 0 0 {name=Mpass_bp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 20 0 0 {name=l48 sig_type=std_logic lab=sample_b_b}
C {lab_pin.sym} 250 -10 0 1 {name=l49 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 250 50 0 1 {name=l50 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 250 20 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {same as Mpass_ap} 170 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 20 0 0 {name=Chold_a model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -10 0 1 {name=l52 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 560 50 0 1 {name=l53 sig_type=std_logic lab=vss}
T {0.5 pF, ten times the comparator input and swap} 500 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 20 0 0 {name=Chold_b model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 890 -10 0 1 {name=l54 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 890 50 0 1 {name=l55 sig_type=std_logic lab=vss}
T {equal to Chold_a} 830 70 0 0 0.2 0.2 {}
C {capa.sym} 1220 20 0 0 {name=Cw_peak m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 -10 0 1 {name=l56 sig_type=std_logic lab=peak}
C {lab_pin.sym} 1220 50 0 1 {name=l57 sig_type=std_logic lab=vss}
T {peak: wire load estimate} 1160 70 0 0 0.2 0.2 {}
C {capa.sym} 1550 20 0 0 {name=Cw_out_a m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1550 -10 0 1 {name=l58 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 1550 50 0 1 {name=l59 sig_type=std_logic lab=vss}
T {out_a: wire load estimate} 1490 70 0 0 0.2 0.2 {}
C {capa.sym} -100 280 0 0 {name=Cw_out_b m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 250 0 1 {name=l60 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -100 310 0 1 {name=l61 sig_type=std_logic lab=vss}
T {out_b: wire load estimate} -160 330 0 0 0.2 0.2 {}
C {capa.sym} 230 280 0 0 {name=Cw_track_a m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 230 250 0 1 {name=l62 sig_type=std_logic lab=track_a}
C {lab_pin.sym} 230 310 0 1 {name=l63 sig_type=std_logic lab=vss}
T {track_a: wire load estimate} 170 330 0 0 0.2 0.2 {}
C {capa.sym} 560 280 0 0 {name=Cw_track_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 250 0 1 {name=l64 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 560 310 0 1 {name=l65 sig_type=std_logic lab=vss}
T {track_b: wire load estimate} 500 330 0 0 0.2 0.2 {}
C {capa.sym} 890 280 0 0 {name=Cw_foot m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 890 250 0 1 {name=l66 sig_type=std_logic lab=foot}
C {lab_pin.sym} 890 310 0 1 {name=l67 sig_type=std_logic lab=vss}
T {foot: wire load estimate} 830 330 0 0 0.2 0.2 {}
C {capa.sym} 1220 280 0 0 {name=Cw_sample_a_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1220 250 0 1 {name=l68 sig_type=std_logic lab=sample_a_b}
C {lab_pin.sym} 1220 310 0 1 {name=l69 sig_type=std_logic lab=vss}
T {sample_a_b: wire load estimate} 1160 330 0 0 0.2 0.2 {}
C {capa.sym} 1550 280 0 0 {name=Cw_sample_b_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1550 250 0 1 {name=l70 sig_type=std_logic lab=sample_b_b}
C {lab_pin.sym} 1550 310 0 1 {name=l71 sig_type=std_logic lab=vss}
T {sample_b_b: wire load estimate} 1490 330 0 0 0.2 0.2 {}
