.subckt pair vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xc out vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends pair
