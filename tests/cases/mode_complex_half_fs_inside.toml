name = "quadrature-2M"
kit = "sky130"
mode_pin = 1
fs_hz = 128e6
band = "complex"
bandwidth_hz = 2e6
centre_hz = 62.999e6
quantizer_bits = 3
dac_delay = 0.5
cross_coupling = true

[coefficients]
a1 = 0.0431
a2 = { re = 0.2275, im = 0 }
a3 = 0.7986
d1 = 0
d2 = 0.7113
kc1 = 0.04682
kc2 = 0.08719
