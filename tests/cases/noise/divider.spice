* a divider of a kit resistor over a linear one
.subckt divider top middle vss
X0 top middle vss sky130_fd_pr__res_xhigh_po_1p41 l=30
R0 middle vss 20000
.ends divider
