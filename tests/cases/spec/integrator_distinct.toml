# A valid integrator specification whose values all differ from each other
# and from specs/integrator.toml, so that a key read into the wrong field shows.
# tests/test_spec.py derives its garbled variants from this file line by line.

[clock]
fclk_hz = 250e3

[sensor]
cs_nominal_f = 120e-15
beam_parasitic_f = 2.5e-12
drive_v = 0.9

[loop]
attenuation = 4
f3db_hz = 50.0

[supply]
vdd_v = [1.6, 1.8]
temp_c = [-20.0, 0.0, 60]

[load]
output_cap_f = 3e-12
