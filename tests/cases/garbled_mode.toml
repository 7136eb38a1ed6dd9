name = "quadrature-2M"
kit = "sky130"
fs_hz = 128e6 MHz
[coefficients
a1 = 0.4576
