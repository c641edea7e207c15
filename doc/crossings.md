# Crossings

Each block's shortest bench runs once at the two crossings of the corners: ss at -40 °C and ff at 125 °C, both at
0.665 V, with the passives at the opposite spread (rs and cs 0.8 with ss, 1.2 with ff). They are not sign-off
rows. `make crossings` runs them and this page is generated from their folders by `doc/crossings_table.py`
(`make crossings-table`); every figure is from a schematic (transistor) run, printed as the bench printed it.
A bench missing here was not run at that crossing.

| bench | crossing | figures |
|---|---|---|
| codes | ss_cold | runts 34, iq_swaps 0, phase_dev_ps -95.542 |
| codes | ff_hot | runts 24, iq_swaps 0, phase_dev_ps -101.695 |
| div16 | ss_cold | fclk_ghz 8, ratio 16, duty 0.502887, iq_quarter 0.249845, div_ok 1, power_uw 9.81731 |
| div16 | ff_hot | fclk_ghz 8, ratio 16, duty 0.502459, iq_quarter 0.249803, div_ok 1, power_uw 12.3453 |
| fwdrv | ss_cold | edge_ps 16.977, skew_ps 0.54, power_two_uw 66.9543 |
| fwdrv | ff_hot | edge_ps 18.444, skew_ps 0.243, power_two_uw 73.0102 |
| idac | ss_cold | carry_step_min_lsb 0.966497, idac_bias_power_mw 0.0560957 |
| idac | ff_hot | carry_step_min_lsb 0.977906, idac_bias_power_mw 0.0802775 |
| outbuf | ss_cold | delay_ps 56.863, duty_err_pct 0.50336, power_four_uw 64.1187 |
| outbuf | ff_hot | delay_ps 42.154, duty_err_pct 0.272, power_four_uw 67.2508 |
| pulsegen.4g8 | ss_cold | width_ratio 0.260348, smp_from_centre_ps -3.6775, stb_from_end_ps 1.738, power_uw 36.1844 |
| pulsegen.4g8 | ff_hot | width_ratio 0.266652, smp_from_centre_ps -3.826, stb_from_end_ps 0.75, power_uw 52.1022 |
| ring_bench | ss_cold | fmin_ghz 2.0159, fmax_ghz 8.5677, overlap_pct 40.94 |
| ring_bench | ff_hot | fmin_ghz 2.2179, fmax_ghz 9.19, overlap_pct 59.25 |
| ring_start | ss_cold | hold_p0 0.0137972, start_ok 1 |
| ring_start | ff_hot | hold_p0 0.028043, start_ok 1 |
| rx | ss_cold | range_up_ps 17.6692, range_down_ps 17.1015, step_max_ps 0.49269, power_uw 9.9283 |
| rx | ff_hot | range_up_ps 22.3725, range_down_ps 21.8941, step_max_ps 0.44603, power_uw 16.5293 |
| sampler | ss_cold | null_ps 3.31875, decision_ps 102.374, pol_rising 1, pol_falling 0, cal_low 1, cal_high 0, power_uw 5.02322 |
| sampler | ff_hot | null_ps 1.65525, decision_ps 76.797, pol_rising 1, pol_falling 0, cal_low 1, cal_high 0, power_uw 7.62983 |
| xor2 | ss_cold | asymmetry_ps 1.081, xor_power_uw 0.354566 |
| xor2 | ff_hot | asymmetry_ps -0.887, xor_power_uw 0.48578 |
