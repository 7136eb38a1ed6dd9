* made by nisqal.extract from the layout of ota1, Magic ext2spice merge conservative
.subckt ota1 vdd vss inp inn outp outn vcm ibias
C0 outp vss 12.3f
.ends ota1
