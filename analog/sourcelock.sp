* sourcelock: one tile's clock multiplier, analog blocks wired together

.subckt sourcelock ref_i ref_q ck0 ck90 ck180 ck270 fwd_i fwd_q ck_ref dec pol
+ band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5 code6 code7 code8 dither gain0 gain1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 inj_en ring_en bias_en div_rst_n park
+ st0 st1 st2 st3 st4 st5 st6 st7 cal otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 vdd vss

* receivers, Q trim held at mid-code
Xrx_i ref_i ri trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss rx
Xrx_q ref_q rq vss vss vss vss vss vss vdd vdd vss rx
Xck_ref ri ck_ref vdd vss outbuf

* injection
Xxor ri rq x vdd vss xor2
Xpulse x inj_en ictl band0 band1 band2 inj smp stb vdd vss pulsegen

* oscillator
Xbias iref bias_en vdd vss bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 dither gain0 gain1 band3 band4 iref ictl vdd vss idac
Xring inj ring_en ictl band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
Xsampler p0 p4 p2 p6 inj smp stb dec pol cal otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 vdd vss sampler

* phase outputs; the odd phases drive the divider and matched dummies
Xbuf0 p0 ck0 vdd vss outbuf
Xbuf2 p2 ck90 vdd vss outbuf
Xbuf4 p4 ck180 vdd vss outbuf
Xbuf6 p6 ck270 vdd vss outbuf
Xbuf1 p1 ck_div vdd vss outbuf
Xbuf3 p3 dummy3 vdd vss outbuf
Xbuf5 p5 dummy5 vdd vss outbuf
Xbuf7 p7 dummy7 vdd vss outbuf
Cd3 dummy3 vss 10f ; the dummies carry a phase output's load, so each ring node sees the same buffer
Cd5 dummy5 vss 10f ; as Cd3
Cd7 dummy7 vss 10f ; as Cd3

* forwarded clocks
Xdiv ck_div div_rst_n div_i div_q st0 st1 st2 st3 st4 st5 st6 st7 vdd vss div16
Xpark park div_i div_q gate_i gate_q vdd vss fwpark
Xfwd_i gate_i fwd_i vdd vss fwdrv
Xfwd_q gate_q fwd_q vdd vss fwdrv

* wire loads
Cw_ri ri vss {cw}
Cw_rq rq vss {cw}
Cw_x x vss {cw}
Cw_inj inj vss {cw}
Cw_smp smp vss {cw}
Cw_stb stb vss {cw}
Cw_iref iref vss {cw}
Cw_ictl ictl vss {cw}
Cw_ck_div ck_div vss {cw}
Cw_dummy3 dummy3 vss {cw}
Cw_dummy5 dummy5 vss {cw}
Cw_dummy7 dummy7 vss {cw}
Cw_div_i div_i vss {cw}
Cw_div_q div_q vss {cw}
Cw_gate_i gate_i vss {cw}
Cw_gate_q gate_q vss {cw}

* wires to the logic
Cw_ck_ref ck_ref vss {cw}
Cw_dec dec vss {cw}
Cw_pol pol vss {cw}
Cw_st0 st0 vss {cw}
Cw_st1 st1 vss {cw}
Cw_st2 st2 vss {cw}
Cw_st3 st3 vss {cw}
Cw_st4 st4 vss {cw}
Cw_st5 st5 vss {cw}
Cw_st6 st6 vss {cw}
Cw_st7 st7 vss {cw}
.ends sourcelock
