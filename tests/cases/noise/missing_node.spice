.subckt pair top bottom vss
X0 top bottom sky130_fd_pr__res_xhigh_po_5p73 l=40
.ends pair
