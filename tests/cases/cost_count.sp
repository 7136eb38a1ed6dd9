count of kit MOSFETs through a hierarchy
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cost_count_cell.spice
xa vdd vss a b pair m=2
xb vdd vss a b pair
xr a b vss sky130_fd_pr__res_xhigh_po_5p73 l=88
xm1 a b vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 m = 4
mraw a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15
.control
tran 1n 10n
.endc
.end
