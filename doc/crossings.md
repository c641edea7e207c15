# Crossings

Each block's shortest bench runs once at the two crossings of the corners: ss at -40 °C and ff at 125 °C, both at
0.665 V, with the passives at the opposite spread (rs and cs 0.8 with ss, 1.2 with ff). They are not sign-off
rows. `make crossings` runs them and this page is generated from their folders by `doc/crossings_table.py`
(`make crossings-table`); every figure is from a schematic (transistor) run, printed as the bench printed it,
beside the commit that `benches/ngrun` found checked out for that run ("dirty" where the tree differed from it).
A bench missing here was not run at that crossing.

| bench | crossing | commit | figures |
|---|---|---|---|
| codes | ss_cold | bb9198e | runts 0, iq_swaps 0, phase_dev_ps -65.524 |
| codes | ff_hot | bb9198e | runts 0, iq_swaps 0, phase_dev_ps 21.002 |
| div16 | ss_cold | 6d5a5f1 | fclk_ghz 8, ratio 16, duty 0.502887, iq_quarter 0.249845, div_ok 1, power_uw 9.81731 |
| div16 | ff_hot | 6d5a5f1 | fclk_ghz 8, ratio 16, duty 0.502459, iq_quarter 0.249803, div_ok 1, power_uw 12.3453 |
| fwdrv | ss_cold | 6d5a5f1 | edge_ps 16.977, skew_ps 0.54, power_two_uw 66.9543 |
| fwdrv | ff_hot | 6d5a5f1 | edge_ps 18.444, skew_ps 0.243, power_two_uw 73.0102 |
| idac | ss_cold | 6d5a5f1 | carry_step_min_lsb 0.966497, idac_bias_power_mw 0.0560957 |
| idac | ff_hot | 6d5a5f1 | carry_step_min_lsb 0.977906, idac_bias_power_mw 0.0802775 |
| outbuf | ss_cold | 6d5a5f1 | delay_ps 56.863, duty_err_pct 0.50336, power_four_uw 64.1187 |
| outbuf | ff_hot | 6d5a5f1 | delay_ps 42.154, duty_err_pct 0.272, power_four_uw 67.2508 |
| pulsegen.4g8 | ss_cold | bb9198e | width_ratio 0.245261, smp_from_centre_ps -3.6785, stb_from_end_ps 1.738, power_uw 36.1882 |
| pulsegen.4g8 | ff_hot | bb9198e | width_ratio 0.255135, smp_from_centre_ps -3.8275, stb_from_end_ps 0.75, power_uw 52.1082 |
| ring_bench | ss_cold | bb9198e | fmin_ghz 1.9136, fmax_ghz 8.0191, overlap_pct 32.64 |
| ring_bench | ff_hot | bb9198e | fmin_ghz 2.1353, fmax_ghz 8.7417, overlap_pct 54.19 |
| ring_start | ss_cold | bb9198e | hold_p0 0.0137971, start_ok 1 |
| ring_start | ff_hot | bb9198e | hold_p0 0.0280547, start_ok 1 |
| rx | ss_cold | 6d5a5f1 | range_up_ps 17.9821, range_down_ps 17.3693, step_max_ps 0.47353, power_uw 9.92883 |
| rx | ff_hot | 6d5a5f1 | range_up_ps 22.5194, range_down_ps 21.9546, step_max_ps 0.46151, power_uw 16.575 |
| sampler | ss_cold | 6d5a5f1 | null_ps 3.31875, decision_ps 102.374, pol_rising 1, pol_falling 0, cal_low 1, cal_high 0, power_uw 5.02322 |
| sampler | ff_hot | 6d5a5f1 | null_ps 1.65525, decision_ps 76.797, pol_rising 1, pol_falling 0, cal_low 1, cal_high 0, power_uw 7.62983 |
| xor2 | ss_cold | 6d5a5f1 | asymmetry_ps 1.022, xor_power_uw 0.354567 |
| xor2 | ff_hot | 6d5a5f1 | asymmetry_ps -0.957, xor_power_uw 0.485741 |
