.subckt ota1 vdd vss vip vin outp outn vcm ibias
xin outp vip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends ota1
