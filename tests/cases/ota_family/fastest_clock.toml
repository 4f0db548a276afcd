# Fastest clock at 250 kHz settling in 1.2 us

[case]
expect = "sized"

[clock]
fclk_hz = 250e3

[network]
sampling_cap_f = 0.5e-12
integrating_cap_f = 1.0e-12
input_node_parasitic_f = 0.2e-12
output_cap_f = 0.5e-12
largest_output_step_v = 0.5

[limits]
dc_gain_db_min = 50.0
settle_pct = 0.1
settle_time_s_max = 1.2e-6
supply_current_a_max = 12e-6
noise_10k_v_per_rthz_max = 200e-9
output_swing_vpp_min = 1.2

[supply]
vdd_v = [1.3, 1.4, 1.5]
temp_c = [-40.0, 27.0, 85.0]
