* DAC1's ports with a kit resistor of R1 from each virtual ground to vss and one on each bias port
.subckt dac1 vdd vss iref vbn_cas vbp_ret clk_dac di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 ip in qp qn i0 i1 i2 i3 i4 i5 i6 q0 q1 q2 q3 q4 q5 q6
X0 ip vss vss sky130_fd_pr__res_xhigh_po_5p73 l=96.75
X1 in vss vss sky130_fd_pr__res_xhigh_po_5p73 l=96.75
X2 qp vss vss sky130_fd_pr__res_xhigh_po_5p73 l=96.75
X3 qn vss vss sky130_fd_pr__res_xhigh_po_5p73 l=96.75
X4 iref vss vss sky130_fd_pr__res_xhigh_po_5p73 l=40
X5 vbn_cas vss vss sky130_fd_pr__res_xhigh_po_5p73 l=40
X6 vdd vbp_ret vss sky130_fd_pr__res_xhigh_po_5p73 l=40
.ends dac1
