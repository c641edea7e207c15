* div16 twin: eight-stage Johnson counter, 15 ps clock to output, outputs with 15 ps edges
.subckt div16 clk rst_n i q s0 s1 s2 s3 s4 s5 s6 s7 vdd vss
Asense [clk rst_n] [d_clk d_rst_n] sense
Aclear d_rst_n d_clear invert
Astage0 d_n7 d_clk NULL d_clear d_s0 NULL stage
Astage1 d_s0 d_clk NULL d_clear d_s1 NULL stage
Astage2 d_s1 d_clk NULL d_clear d_s2 NULL stage
Astage3 d_s2 d_clk NULL d_clear d_s3 NULL stage
Astage4 d_s3 d_clk NULL d_clear d_s4 NULL stage
Astage5 d_s4 d_clk NULL d_clear d_s5 NULL stage
Astage6 d_s5 d_clk NULL d_clear d_s6 NULL stage
Astage7 d_s6 d_clk NULL d_clear d_s7 d_n7 stage
Adrive [d_s0 d_s4 d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7] [i q s0 s1 s2 s3 s4 s5 s6 s7] drive
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model stage d_dff clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=0
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p
.ends div16
