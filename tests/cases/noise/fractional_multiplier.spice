.subckt pair top bottom vss
X0 top bottom vss sky130_fd_pr__res_xhigh_po_5p73 l=40 M=1.5
.ends pair
