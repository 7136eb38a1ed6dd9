ota1 in a fully differential active-rc integrator, driven by one dac unit cell at 128 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/spice/ota1.spice

.param period=7.8125n edge=50p start={2*period}
.param periods=64
.param tstop={start + periods*period}
.csparam tstop={tstop}
.meas tran swing_p pp v(outp) from={tstop-8*period} to={tstop}
.meas tran swing_n pp v(outn) from={tstop-8*period} to={tstop}

vsupply vdd 0 1.8
vground vss 0 0
vcm vcm 0 1.0
ibias vdd ibias 20u

* integrator with the next stage's input resistors as its load
xota vdd vss sum_p sum_n outp outn vcm ibias ota1
xrin_p vcm sum_p vss sky130_fd_pr__res_xhigh_po_5p73 l=88
xrin_n vcm sum_n vss sky130_fd_pr__res_xhigh_po_5p73 l=88
xcf_p sum_p outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf_n sum_n outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrload_p outp vcm vss sky130_fd_pr__res_xhigh_po_5p73 l=125
xrload_n outn vcm vss sky130_fd_pr__res_xhigh_po_5p73 l=125

* dac unit cell, cascoded source and switch pair
iref vdd vcas 16u
xmcas_ref vcas vcas vsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmsrc_ref vsrc vsrc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xmsrc cell_src vsrc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xmcas cell_cas vcas cell_src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmsw_p sum_p gate_p cell_cas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmsw_n sum_n gate_n cell_cas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* switch drivers
xmdrv_pp gate_p data_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmdrv_pn gate_p data_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmdrv_np gate_n data_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmdrv_nn gate_n data_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* half-scale return cells, so that the virtual grounds stay at vcm
iret ret vss 8u
xmret_ref ret ret vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xmret_p sum_p ret vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xmret_n sum_n ret vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2

* Both switches conduct until start, so the operating point is balanced. The first step then lasts
* half a period, which centres the output triangle on vcm. After that the code alternates every period.
vdata_p data_p 0 pwl(0 0 {start} 0 {start+edge} 1.8 {start+period/2} 1.8 {start+period/2+edge} 0
+ {start+1.5*period} 0 {start+1.5*period+edge} 1.8 {start+2.5*period} 1.8 {start+2.5*period+edge} 0)
+ r={start+period/2+edge}
vdata_n data_n 0 pwl(0 0 {start+period/2} 0 {start+period/2+edge} 1.8
+ {start+1.5*period} 1.8 {start+1.5*period+edge} 0 {start+2.5*period} 0 {start+2.5*period+edge} 1.8)
+ r={start+period/2+edge}

.control
tran 100p $&tstop 0 1n
rusage all
.endc
.end
