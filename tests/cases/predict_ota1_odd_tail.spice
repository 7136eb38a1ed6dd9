.subckt ota1 vdd vss inp inn outp outn vcm ibias
XMin_p ncas_n inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=48 mult=48
XMin_n ncas_p inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=48 mult=48
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 mult=6
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4
.ends ota1
