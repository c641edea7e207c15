* outbuf: ring phase buffer into 10 fF

.subckt outbuf in out vdd vss

* input inverter
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 $ ring load kept to 2+2 fins
Nn1 mid in vss vss nmos_rvt l=20n nfin=2 $ as the pull-up, so the threshold sits near mid-rail

* output inverter
Np2 out mid vdd vdd pmos_rvt l=20n nfin=8 $ fan-out of four from the input stage, then about 12 into 10 fF
Nn2 out mid vss vss nmos_rvt l=20n nfin=8 $ as the pull-up, which centres the duty error over corners

* wire loads
Cw_mid mid vss {cw}
.ends outbuf
