ring power at 4.8 GHz, started from equal pair levels
.include header.spice
.include cells.spice
.option method=trap
* 10 Gohm on every node: the idac and bias operating point is missed at ff_cold without it
.option rshunt=1e10

* supplies: ring, idac and bias, the loads
vring vddr 0 {vdd}
vdac vdda 0 {vdd}
vload vdd 0 {vdd}

* controls: band 20, code 46 (4.8 GHz at tt), gain 1, each a source behind 1k
.param band=20 code=46
.subckt level out bit=0
vsrc src 0 {bit*vdd}
rsrc src out 1k
.ends level
Xb0 b0 level bit={floor(band/1)-2*floor(band/2)}
Xb1 b1 level bit={floor(band/2)-2*floor(band/4)}
Xb2 b2 level bit={floor(band/4)-2*floor(band/8)}
Xk0 k0 level bit={floor(band/8)-2*floor(band/16)}
Xk1 k1 level bit={floor(band/16)-2*floor(band/32)}
Xc0 c0 level bit={floor(code/1)-2*floor(code/2)}
Xc1 c1 level bit={floor(code/2)-2*floor(code/4)}
Xc2 c2 level bit={floor(code/4)-2*floor(code/8)}
Xc3 c3 level bit={floor(code/8)-2*floor(code/16)}
Xc4 c4 level bit={floor(code/16)-2*floor(code/32)}
Xc5 c5 level bit={floor(code/32)-2*floor(code/64)}
Xc6 c6 level bit={floor(code/64)-2*floor(code/128)}
Xc7 c7 level bit={floor(code/128)-2*floor(code/256)}
Xc8 c8 level bit={floor(code/256)-2*floor(code/512)}
Xg0 g0 level bit=1
Xg1 g1 level bit=0
Xinj inj level bit=0

* enables through an inverter pair with 20 ps source edges: bias at 0.1 ns, ring at 1.5 ns
* The DAC reference settles in about 2 ns after the bias starts, so the figures come from 5 ns on.
vben sben 0 pwl(0 0 0.1n 0 0.12n {vdd})
vren sren 0 pwl(0 0 1.5n 0 1.52n {vdd})
Nbi1p bi sben vdd vdd pmos_rvt l=20n nfin=2
Nbi1n bi sben 0 0 nmos_rvt l=20n nfin=2
Nbi2p ben bi vdd vdd pmos_rvt l=20n nfin=2
Nbi2n ben bi 0 0 nmos_rvt l=20n nfin=2
Nri1p ri sren vdd vdd pmos_rvt l=20n nfin=2
Nri1n ri sren 0 0 nmos_rvt l=20n nfin=2
Nri2p en ri vdd vdd pmos_rvt l=20n nfin=2
Nri2n en ri 0 0 nmos_rvt l=20n nfin=2

Xbias iref ben vdda 0 bias
Xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 0 g0 g1 k0 k1 iref ictl vdda 0 idac
Xring inj en ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 ring

* loads: an outbuf input on every phase, a sampler gate on the even ones
.subckt phase_load in vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2
Nn out in vss vss nmos_rvt l=20n nfin=2
Cout out vss 1f
.ends phase_load
Xl0 p0 vdd 0 phase_load
Xl1 p1 vdd 0 phase_load
Xl2 p2 vdd 0 phase_load
Xl3 p3 vdd 0 phase_load
Xl4 p4 vdd 0 phase_load
Xl5 p5 vdd 0 phase_load
Xl6 p6 vdd 0 phase_load
Xl7 p7 vdd 0 phase_load
Ns0 0 p0 0 0 nmos_rvt l=20n nfin=2
Ns2 0 p2 0 0 nmos_rvt l=20n nfin=2
Ns4 0 p4 0 0 nmos_rvt l=20n nfin=2
Ns6 0 p6 0 0 nmos_rvt l=20n nfin=2

* equal pair levels, the state every inverter of an even ring accepts
.ic v(p0)=0 v(p4)=0 v(p1)={vdd} v(p5)={vdd} v(p2)=0 v(p6)=0 v(p3)={vdd} v(p7)={vdd}

.tran 1p 8n
.meas tran hold_p0_v find v(p0) at=1.4n
.meas tran hold_p4_v find v(p4) at=1.4n
.meas tran hold_p7_v find v(p7) at=1.4n
.meas tran t_first when v(p0)=v(p4) rise=1 from=1.5n
.meas tran start_ns param='t_first*1e9-1.5'
.meas tran ta when v(p0)=v(p4) rise=1 from=5n
.meas tran tb when v(p0)=v(p4) rise=9 from=5n
.meas tran f_ghz param='8/(tb-ta)/1e9'
.meas tran t0 when v(p0)=v(p4) rise=1 from=5n
.meas tran t1 when v(p1)=v(p5) rise=1 from=5n
.meas tran p1_lag_t8 param='(t1-t0 < 0 ? t1-t0+(tb-ta)/8 : t1-t0)*64/(tb-ta)'
.meas tran swing_p0_v pp v(p0) from=5n to=8n
.meas tran iring avg i(vring) from=5n to=8n
.meas tran idac avg i(vdac) from=5n to=8n
.meas tran ring_power_mw param='-iring*vdd*1e3'
.meas tran idac_bias_power_mw param='-idac*vdd*1e3'
.end
