name = "narrowband-real"
kit = "sky130"
mode_pin = 0
fs_hz = 64.8e6
band = "real"
bandwidth_hz = 200e3
centre_hz = 1
quantizer_bits = 1
dac_delay = 0.5
cross_coupling = false

[coefficients]
a1 = 0.008944
a2 = { re = 0.08894, im = 0 }
a3 = 0.4441
d1 = 0
d2 = 0.4222
kc1 = 0
kc2 = 0
