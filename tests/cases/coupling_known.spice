* Known-answer netlist of the coupling reader, in the form ext2spice writes
.subckt twoport a b ph0 ph1 ph2 ph3 vdd vss
X0 path0 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 path1 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 path2 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 path3 vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 a gate0 path0 vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=9.7 as=2.9 ps=19.4 w=9.38 l=0.15
+ nf=1
C0 path0 path1 10f
C1 path1 path0 2.5e-15
C2 path2 path3 0.02p
C3 path3 path2 1.5fF
C4 path1 path2 7.25f
C5 a path0 3f
C6 path0 b 4f
C7 path3 a 0.5f
C8 b path3 6f
C9 path2 vss 900f
C10 xdrv0/m1_1681_369# path1 0
C11 path0 path0 5f
.ends
