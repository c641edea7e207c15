pulsegen testbench: width against the ring period, smp and stb timing, power
.include header.spice
.include cells.spice
.option method=trap
* 10 Gohm on every node: the idac and bias operating point is missed at ff_cold without it
.option rshunt=1e10
* band, code and fref come from the command line (--param band=20 code=46 fref=300e6)

* supplies: pulsegen alone, ring, idac and bias, loads
vpg vddp 0 {vdd}
vring vddr 0 {vdd}
vdac vdda 0 {vdd}
vload vdd 0 {vdd}

* controls, each a source behind 1k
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
Xben ben level bit=1
Xen en level bit=1
vpen spen 0 {vdd}
rpen spen pen 1k
Xrinj rinj level bit=0

* ictl from the real bias and DAC
Xbias iref ben vdda 0 bias
Xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 0 g0 g1 k0 k1 iref ictl vdda 0 idac

* free-running ring on the same ictl and band, for T_out
Xring rinj en ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 ring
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
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}

* x at twice the reference with 20 ps edges, through an inverter as strong as the XOR's output
vfref fref_value 0 {fref}
vx sx 0 pulse({vdd} 0 200p 20p 20p {1/(4*fref)-20p} {1/(2*fref)})
Nxp x sx vdd vdd pmos_rvt l=20n nfin=3
Nxn x sx 0 0 nmos_rvt l=20n nfin=3

Xdut x pen ictl b0 b1 b2 inj smp stb vddp 0 pulsegen

* loads: the ring's injection switch and its inverter, the sampler's tail, reset and strobe gates
Nli1 0 inj 0 0 nmos_lvt l=20n nfin=6
Nli2 0 inj 0 0 nmos_rvt l=20n nfin=4
Nli3 vdd inj vdd vdd pmos_rvt l=20n nfin=4
Nli4 0 inj 0 0 nmos_rvt l=20n nfin=16
Nli5 vdd inj vdd vdd pmos_rvt l=20n nfin=2
Nls1 0 smp 0 0 nmos_rvt l=20n nfin=2
Nls2 vdd smp vdd vdd pmos_rvt l=20n nfin=4
Nlt1 0 stb 0 0 nmos_rvt l=20n nfin=1
Nlt2 vdd stb vdd vdd pmos_rvt l=20n nfin=3

Cw_x x 0 {cw}
Cw_inj inj 0 {cw}
Cw_smp smp 0 {cw}
Cw_stb stb 0 {cw}
Cw_ictl ictl 0 {cw}
Cw_iref iref 0 {cw}

.control
let tx = 1/(2*@vfref[dc])
let tstop = 0.5e-9 + 3*tx
tran 1p $&tstop
meas tran vh find v(vddp) at=1n
let half = vh/2

* ring period over four cycles, so the slowest band at ss_hot fits in the run
let d = v(p0) - v(p4)
meas tran ta when d=0 rise=3
meas tran tb when d=0 rise=7
let tout = (tb - ta)/4

* the second pulse: x rising, inj, smp, stb, and the next x edge
meas tran tx0 when v(x)=$&half rise=2
meas tran tx1 when v(x)=$&half rise=3
meas tran ti0 when v(inj)=$&half rise=1 td=$&tx0
meas tran ti1 when v(inj)=$&half fall=1 td=$&tx0
meas tran ts0 when v(smp)=$&half rise=1 td=$&tx0
meas tran ts1 when v(smp)=$&half fall=1 td=$&tx0
meas tran tt0 when v(stb)=$&half rise=1 td=$&tx0
meas tran tt1 when v(stb)=$&half fall=1 td=$&tx0
meas tran ipg avg i(vpg) from=$&tx0 to=$&tx1

let f_out_ghz = 1e-9/tout
let width_ps = (ti1 - ti0)*1e12
let width_ratio = (ti1 - ti0)/tout
let smp_from_centre_ps = (ts0 - (ti0 + ti1)/2)*1e12
let stb_from_end_ps = (tt0 - ti1)*1e12
let x_to_inj_ps = (ti0 - tx0)*1e12
let last_fall = ts1
if tt1 > ts1
  let last_fall = tt1
end
let fall_margin_ps = (tx1 - last_fall)*1e12
let power_uw = -ipg*vh*1e6
print f_out_ghz width_ps width_ratio smp_from_centre_ps stb_from_end_ps x_to_inj_ps fall_margin_ps power_uw
set from = $&tx0
set to = $&tx1

* en low: inj must stay low while smp and stb go on
alter vpen dc=0
tran 1p $&tstop
meas tran inj_max max v(inj) from=$from to=$to
meas tran smp_max max v(smp) from=$from to=$to
meas tran stb_max max v(stb) from=$from to=$to
let inj_off_max_v = inj_max
let smp_off_max_v = smp_max
let stb_off_max_v = stb_max
print inj_off_max_v smp_off_max_v stb_off_max_v
.endc
.end
