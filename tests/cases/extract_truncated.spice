* made by nisqal.extract from the layout of ota1, Magic ext2spice merge conservative
.subckt ota1 vdd vss inp inn outp outn vcm ibias
X0 cm_tail cm vdd vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5 M=4 mult=4
X1 vss ibias tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1 M=92 mult=92
C0 outp vss 12.3f
