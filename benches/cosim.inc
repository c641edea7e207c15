* loop logic: rtl/ in Icarus through d_cosim, run folder holds loop.vvp and preset.txt

* The bridges switch at vdd/2 with 1 ps delays and drive 20 ps edges, as a logic cell would. A dac_bridge output
* is an ideal source, which is acceptable only because every analog block buffers its own digital inputs. With
* 10 ps edges the restored outputs switching together stopped the whole deck at ff_cold on "Timestep too small".
.model cosim_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model cosim_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
.model cosim_logic d_cosim simulation="ivlng" sim_args=["loop.vvp"] delay=1p

* The bridge has no input capacitance, so the logic's input pins are added here: a flip-flop's D on dec and pol
* and a clock buffer's input on ck_ref (the kit's DFFHQNx1 and BUFx4 RVT cells at tt). With dec and pol bare,
* their output inverters were kicked past the rails and the whole deck stopped at ff_cold.
Cpin_ck_ref ck_ref 0 0.54f
Cpin_dec dec 0 0.56f
Cpin_pol pol 0 0.56f

Asense [ck_ref dec pol rst_n] [logic_ck_ref logic_dec logic_pol logic_rst_n] cosim_sense

Alogic [logic_ck_ref logic_dec logic_pol logic_rst_n]
+ [logic_band0 logic_band1 logic_band2 logic_band3 logic_band4
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8
+ logic_dither logic_gain0 logic_gain1 logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5
+ logic_trim6 logic_inj_en logic_ring_en logic_bias_en logic_div_rst_n] cosim_logic

Adrive [logic_band0 logic_band1 logic_band2 logic_band3 logic_band4
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8
+ logic_dither logic_gain0 logic_gain1 logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5
+ logic_trim6 logic_inj_en logic_ring_en logic_bias_en logic_div_rst_n]
+ [band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5 code6 code7 code8 dither gain0 gain1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 inj_en ring_en bias_en div_rst_n] cosim_drive
