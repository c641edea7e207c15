injection-locking range: receivers, XOR, pulsegen and ring on a DAC code, free-running then injected
.include header.spice
.include cells.spice
.option method=trap
* 1 Gohm on every node: the idac and bias operating point is missed at ff_cold without it, and with the
* injection switch's ictl comparators 10 Gohm missed it at ff_cold, 3.2 GHz (band 8, code 258)
.option rshunt=1e9
* band, code and fref come from the command line (--param band=19 code=160 fref=300e6)

vsup vdd 0 {vdd}
vfref fref_value 0 {fref}

* I and Q through their 50 ohm sources, Q a quarter period late
vi si 0 pulse(0 {vdd} 100p 20p 20p {1/(2*fref)-20p} {1/fref})
vq sq 0 pulse(0 {vdd} {100p+1/(4*fref)} 20p 20p {1/(2*fref)-20p} {1/fref})
ri si ref_i 50
rq sq ref_q 50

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
Xren ren level bit=1
Xmid mid level bit=1
Xlow low level bit=0

* injection enabled after the free-running count
vpen spen 0 pwl(0 0 4n 0 4.02n {vdd})
rpen spen pen 1k

* receivers at mid trim, the I one also loaded by the logic clock buffer
Xrx_i ref_i ri low low low low low low mid vdd 0 rx
Xrx_q ref_q rq low low low low low low mid vdd 0 rx
Xck ri ck_ref vdd 0 outbuf
Xxor ri rq x vdd 0 xor2
Xpulse x pen ictl b0 b1 b2 inj smp stb vdd 0 pulsegen

* oscillator
Xbias iref ben vdd 0 bias
Xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 0 g0 g1 k0 k1 iref ictl vdd 0 idac
Xring inj ren ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}

* loads: output buffer inputs on every phase, sampler gates on the even ones and on inj, smp, stb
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
Nli1 0 inj 0 0 nmos_rvt l=20n nfin=16
Nli2 vdd inj vdd vdd pmos_rvt l=20n nfin=2
Nls1 0 smp 0 0 nmos_rvt l=20n nfin=2
Nls2 vdd smp vdd vdd pmos_rvt l=20n nfin=4
Nlt1 0 stb 0 0 nmos_rvt l=20n nfin=1
Nlt2 vdd stb vdd vdd pmos_rvt l=20n nfin=3

* wire loads
Cw_ref_i ref_i 0 {cw}
Cw_ref_q ref_q 0 {cw}
Cw_ri ri 0 {cw}
Cw_rq rq 0 {cw}
Cw_ck_ref ck_ref 0 {cw}
Cw_x x 0 {cw}
Cw_inj inj 0 {cw}
Cw_smp smp 0 {cw}
Cw_stb stb 0 {cw}
Cw_ictl ictl 0 {cw}
Cw_iref iref 0 {cw}

.control
let tref = 1/@vfref[dc]
let cycles = 6
let tstop = 4.1e-9 + cycles*tref
* Steps of 2 ps, about 100 a period at 4.8 GHz: at 1 ps a point took 400 CPU-seconds at tt, 300 MHz.
tran 2p $&tstop
meas tran vh find v(vdd) at=1n
let half = vh/2
let d = v(p0) - v(p4)

* free-running frequency before injection
meas tran fa when d=0 rise=3
meas tran fb when d=0 rise=11
let f_free = 8/(fb - fa)
let f_target = 16/tref
let detune_pct = 100*(f_free - f_target)/f_target

* the last three I rising edges: ring phase after each, and 16 ring periods over the last cycle
let n_last = floor((tstop - 100e-12 - 0.2e-9)/tref) + 1
let n1 = n_last - 2
let n2 = n_last - 1
let n3 = n_last
meas tran ti1 when v(ref_i)=$&half rise=$&n1
meas tran ti2 when v(ref_i)=$&half rise=$&n2
meas tran ti3 when v(ref_i)=$&half rise=$&n3
meas tran tc1 when d=0 rise=1 td=$&ti1
meas tran tc2 when d=0 rise=1 td=$&ti2
meas tran tc3 when d=0 rise=1 td=$&ti3
meas tran tc2e when d=0 rise=17 td=$&ti2
let drift1_ps = (tc2 - ti2 - tc1 + ti1)*1e12
let drift2_ps = (tc3 - ti3 - tc2 + ti2)*1e12
let period_err_ps = (tc2e - tc2 - tref)*1e12
* Locked: 16 ring periods fill the last reference period within 1 ps and the ring's phase after the
* I edge moved less than 1 ps over that period. A point just outside the range slips slowly and can pass
* for locked in six cycles, so an edge found this way may be a little optimistic.
let locked = 0
if abs(period_err_ps) < 1
  if abs(drift2_ps) < 1
    let locked = 1
  end
end
* pulse width against the ring period over the last cycle
meas tran tp0 when v(inj)=$&half rise=1 td=$&ti2
meas tran tp1 when v(inj)=$&half fall=1 td=$&tp0
let width_ratio = (tp1 - tp0)/((tc2e - tc2)/16)
let f_free_ghz = f_free/1e9
print f_free_ghz detune_pct drift1_ps drift2_ps period_err_ps locked width_ratio
.endc
.end
