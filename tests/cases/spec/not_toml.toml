[clock
fclk_hz = 100 kHz
[sensor]
cs_nominal_f == 100e-15
