* small cell for the coupling check, aggressors clk d0 to d3, victims out and bias
.subckt garbled_nodes vdd vss clk d0 d1 d2 d3 out bias
X0 out d0 tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1
X1 vdd d1 tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1
X2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 mult=1
X3 bias clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1
C0 out d0 0.5f
C1 out 1.2f
.ends garbled_nodes
