.subckt pair top bottom vss
X0 top bottom vss sky130_fd_pr__res_xhigh_po_5p73 l=40
rnoise_X0 top bottom 1e6
.ends pair
