a noise analysis whose input source has no ac value, so that ngspice makes no noise plot
vip ip 0 dc 1.0
rone ip 0 33967
hi noise_i 0 vip 1
.control
destroy all
noise v(noise_i) vip dec 20 2000 200000
let balanced_i_nbr = onoise_total
print balanced_i_nbr
.endc
.end
