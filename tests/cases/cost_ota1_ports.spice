.subckt ota1 outp outn inp inn vdd vss vcm ibias
xin outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends ota1
