two noise analyses, the second of them from a source without an ac value
vip ip 0 dc 1.0 ac 1
vin in 0 dc 1.0
rone ip 0 33967
rtwo in 0 33967
hi noise_i 0 poly(2) vip vin 0 1 -1
.control
destroy all
noise v(noise_i) vip dec 20 2000 200000
let balanced_i_nbr = onoise_total
print balanced_i_nbr
destroy all
noise v(noise_i) vin dec 20 20000 2000000
let balanced_i_q2m = onoise_total
print balanced_i_q2m
.endc
.end
