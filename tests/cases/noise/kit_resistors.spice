* two kit resistors in a subcircuit, one of them two bodies in parallel and written over two lines
.subckt pair top bottom vss
X0 top mid vss sky130_fd_pr__res_xhigh_po_5p73 l=40
X1 mid bottom vss sky130_fd_pr__res_xhigh_po_0p35
+ l=12.5 M=2
X2 bottom vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 M=1 mult=1
C0 mid vss 1.5e-15
.ends pair
