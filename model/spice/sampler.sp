* sampler twin: sign of p0 - p4 integrated over inj, decided at stb; polarity read at smp
.subckt sampler p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 vdd vss
* The twin has no offset, so cal and otrim only load their nets.

* The integrator is cleared while inj and smp are both low, which is between one pulse's x edge
* falling and the next pulse.
Cint charge vss 1p
Bint vss charge I = 1m*(v(p0,vss)-v(p4,vss))*max(min(v(inj,vss)/v(vdd,vss), 1), 0)
+ - (1 - max(min(v(inj,vss)/v(vdd,vss), 1), 0))*(1 - max(min(v(smp,vss)/v(vdd,vss), 1), 0))*v(charge,vss)/10
Rint charge vss 1e12

* comparators and latches, 10 ps from strobe to output
Acompare [%vd(charge vss) %vd(p6 p2)] [d_early d_rising] compare
Asense [smp stb] [d_smp d_stb] sense
Adec d_early d_stb NULL NULL d_dec NULL latch
Apol d_rising d_smp NULL NULL d_pol NULL latch
Adrive [d_dec d_pol] [dec pol] drive
.model compare adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
.ends sampler
