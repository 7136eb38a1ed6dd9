* a cell with no kit resistor
.subckt mirror in out vss
X0 in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 M=2 mult=2
X1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 M=4 mult=4
+ ad=0.58 as=0.58
R0 in out 12.5
C0 in vss 2.1e-15
.ends mirror
