.subckt pair top bottom vss
X0 top bottom vss sky130_fd_pr__res_high_po_0p35 l=40
.ends pair
