# Crossings

Each block's shortest bench runs once at the two crossings of the corners: ss at 125 °C and ff at -40 °C, each at
its corner's supply and passives (0.665 V and rs and cs 1.2 with ss, 0.735 V and 0.8 with ff). They are not
sign-off rows. `make crossings` runs them and this page is generated from their folders by `doc/crossings_table.py`
(`make crossings-table`); every figure is from a schematic (transistor) run, printed as the bench printed it,
beside the commit that `benches/ngrun` found checked out for that run ("dirty" where the tree differed from it).
A run failed where its deck's log holds an ngspice error or abort, or where it left out a figure it is judged
by. A failed run stays in the table with the log line that shows why. A bench missing here was not run at
that crossing. The table gives figures only and judges none of them against the specification's limits.

| bench | crossing | commit | run | figures |
|---|---|---|---|---|
| codes | ss_hot | 9024d8b | completed | runts 0, iq_swaps 0, phase_dev_ps -25.275 |
| codes | ff_cold | 9024d8b | completed | runts 0, iq_swaps 0, phase_dev_ps 50.996 |
| div16 | ss_hot | 9024d8b | completed | fclk_ghz 8, ratio 16, duty 0.504436, iq_quarter 0.249754, div_ok 1, power_uw 10.8659 |
| div16 | ff_cold | 9024d8b | completed | fclk_ghz 8, ratio 16, duty 0.501452, iq_quarter 0.249881, div_ok 1, power_uw 14.2714 |
| fwdrv | ss_hot | 9024d8b | completed | edge_ps 22.874, skew_ps -0.484, power_two_uw 68.6461 |
| fwdrv | ff_cold | 9024d8b | completed | edge_ps 14.854, skew_ps 0.958, power_two_uw 86.7883 |
| idac | ss_hot | 9024d8b | completed | carry_step_min_lsb 0.963203, idac_bias_power_mw 0.0499967 |
| idac | ff_cold | 9024d8b | completed | carry_step_min_lsb 0.977078, idac_bias_power_mw 0.098013 |
| outbuf | ss_hot | 9024d8b | completed | delay_ps 57.098, duty_err_pct -0.3376, power_four_uw 64.914 |
| outbuf | ff_cold | 9024d8b | completed | delay_ps 36.5875, duty_err_pct 0.98656, power_four_uw 80.839 |
| pulsegen.4g8 | ss_hot | 9024d8b | completed | width_ratio 0.254646, smp_from_centre_ps -5.6325, stb_from_end_ps 1.647, power_uw 45.5298 |
| pulsegen.4g8 | ff_cold | 9024d8b | completed | width_ratio 0.249862, smp_from_centre_ps -2.943, stb_from_end_ps 0.31, power_uw 56.5937 |
| ring_bench | ss_hot | 9024d8b | completed | fmin_ghz 1.4855, fmax_ghz 5.9906, overlap_pct 67.61 |
| ring_bench | ff_cold | 9024d8b | completed | fmin_ghz 2.632, fmax_ghz 12.2709, overlap_pct 26.06 |
| ring_start | ss_hot | 9024d8b | completed | hold_p0 0.0264622, start_ok 1 |
| ring_start | ff_cold | 9024d8b | completed | hold_p0 0.00235546, start_ok 1 |
| rx | ss_hot | 9024d8b | completed | range_up_ps 31.5904, range_down_ps 30.1543, step_max_ps 0.665, power_uw 14.3627 |
| rx | ff_cold | 9024d8b | completed | range_up_ps 12.2446, range_down_ps 11.8646, step_max_ps 0.26706, power_uw 14.3039 |
| sampler | ss_hot | 9024d8b | failed: Error: measure  dec_fall  when(WHEN) : out of interval | null_ps 2.4445, decision_ps not printed, pol_rising 1, pol_falling 0, cal_low 1, cal_high 0, power_uw 6.25584 |
| sampler | ff_cold | 9024d8b | completed | null_ps 2.2625, decision_ps 51.16, pol_rising 1, pol_falling 0, cal_low 1, cal_high 0, power_uw 8.50011 |
| xor2 | ss_hot | 9024d8b | completed | asymmetry_ps -7.92, xor_power_uw 0.412749 |
| xor2 | ff_cold | 9024d8b | completed | asymmetry_ps 4.53, xor_power_uw 0.528764 |
