name = "quadrature-2M"
kit = "sky130"
mode_pin = 1
fs_hz = 128e6
band = "complex"
bandwidth_hz = 2e6
centre_hz = 1e6
quantizer_bits = 3
dac_delay = 0.5
cross_coupling = true

# a3 left out
[coefficients]
a1 = 0.0431
a2 = { re = 0.2275, im = 0 }
d1 = 0
d2 = 0.7113
kc1 = 0.04682
kc2 = 0.08719

[scaling]
stage1 = 0.23
stage2 = 0.15
stage3 = 0.28
