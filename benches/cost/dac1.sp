dac1 clocked at 128 MHz into held virtual grounds, with a new code pair every period
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/spice/dac1.spice

.param period=7.8125n edge=50p setup={0.75*period} supply=1.8
.param r1=33970 unit={1/(7*r1)}
.param periods=64
.param tstop={periods*period}
.csparam tstop={tstop}
.meas tran swing_p pp v(ip) from={tstop-8*period} to={tstop}
.meas tran swing_n pp v(in) from={tstop-8*period} to={tstop}

vsupply vdd 0 {supply}
vground vss 0 0
vcm vcm 0 1.0
iref vdd iref {2*unit}
icas vdd vbn_cas {2*unit}
iret vbp_ret vss {unit}

* Virtual grounds, near vcm and free to move every period. R scales with R1 and C inversely,
* so that a full-scale step moves them about 65 mV a period and the time constant stays 50 ns.
rhold_ip ip vcm 28.41k
rhold_in in vcm 28.41k
rhold_qp qp vcm 28.41k
rhold_qn qn vcm 28.41k
chold_ip ip vss 1.76p
chold_in in vss 1.76p
chold_qp qp vss 1.76p
chold_qn qn vss 1.76p

* nisqal.cost remaps and copies this line as written, so it stays on one line
xdac vdd vss iref vbn_cas vbp_ret clk ilow ilow ilow imid ihigh ihigh ihigh qlow qlow qlow qmid qhigh qhigh qhigh ip in qp qn i0 i1 i2 i3 i4 i5 i6 q0 q1 q2 q3 q4 q5 q6 dac1
.nodeset v(iref)=1 v(vbn_cas)=1.15 v(vbp_ret)=0.85

* The clock starts high, so that the latches are transparent at the operating point. It then
* rises at the start of every period.
vclock clk 0 pulse({supply} 0 {period/2} {edge} {edge} {period/2-edge} {period})

* The codes (I, Q) repeat (3,4), (4,3), (7,0), (0,7), so that both the swapper and the data
* switches change. Each is set up three quarters into the period before the edge that takes it.
* Lines 0 to 2, line 3 and lines 4 to 6 carry the same bits in these codes, so each group shares
* a source. The operating point starts at (3,4), half a unit from balance, because (7,0) would
* start the virtual grounds 0.42 V from vcm.
vilow ilow 0 pwl(0 {supply} {setup} {supply} {setup+2*period} {supply} {setup+2*period+edge} 0
+ {setup+3*period} 0 {setup+3*period+edge} {supply} {setup+4*period} {supply}) r={setup}
vimid imid 0 pwl(0 0 {setup} 0 {setup+edge} {supply} {setup+2*period} {supply} {setup+2*period+edge} 0
+ {setup+4*period} 0) r={setup}
vihigh ihigh 0 pwl(0 0 {setup} 0 {setup+period} 0 {setup+period+edge} {supply}
+ {setup+2*period} {supply} {setup+2*period+edge} 0 {setup+4*period} 0) r={setup}
vqlow qlow 0 pwl(0 {supply} {setup} {supply} {setup+period} {supply} {setup+period+edge} 0
+ {setup+2*period} 0 {setup+2*period+edge} {supply} {setup+4*period} {supply}) r={setup}
vqmid qmid 0 pwl(0 {supply} {setup} {supply} {setup+edge} 0 {setup+2*period} 0 {setup+2*period+edge} {supply}
+ {setup+4*period} {supply}) r={setup}
vqhigh qhigh 0 pwl(0 0 {setup} 0 {setup+2*period} 0 {setup+2*period+edge} {supply}
+ {setup+3*period} {supply} {setup+3*period+edge} 0 {setup+4*period} 0) r={setup}

* The largest step is the 10 ps of the settling bench in nisqal.bench, so that the cost is that
* of the sign-off run rather than of a coarser one.
.control
tran 10p $&tstop 0 10p
rusage all
.endc
.end
