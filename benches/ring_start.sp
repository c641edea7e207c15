ring start-up from equal pair levels, en released at 1 ns
.include header.spice
.include cells.spice
.option method=trap
* 10 Gohm on every node: the idac and bias operating point is missed at ff_cold without it
.option rshunt=1e10

* supplies: ring, idac and bias, loads
vring vddr 0 {vdd}
vdac vdda 0 {vdd}
vload vdd 0 {vdd}

* controls, each a source behind 1k
vbe sbe 0 {vdd}
rbe sbe ben 1k
* en through an inverter, rising at 1 ns with a real edge
ven sen 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Nenp en sen vdd vdd pmos_lvt l=20n nfin=2
Nenn en sen 0 0 nmos_lvt l=20n nfin=2
Cw_en en 0 {cw}
vinj sinj 0 0
rinj sinj inj 1k
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0
vk0 sk0 0 0
vk1 sk1 0 0
vg0 sg0 0 {vdd}
vg1 sg1 0 0
vc sc 0 0
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rk0 sk0 k0 1k
rk1 sk1 k1 1k
rg0 sg0 g0 1k
rg1 sg1 g1 1k
rc0 sc c0 1k
rc1 sc c1 1k
rc2 sc c2 1k
rc3 sc c3 1k
rc4 sc c4 1k
rc5 sc c5 1k
rc6 sc c6 1k
rc7 sc c7 1k
rc8 sc c8 1k

Xbias iref ben vdda 0 bias
Xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 0 g0 g1 k0 k1 iref ictl vdda 0 idac
Xring inj en ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 ring

* loads: an outbuf input on every phase, a sampler gate on the even ones
.subckt outbuf_load in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
Cout out vss 1f
.ends outbuf_load
Xl0 p0 vdd 0 outbuf_load
Xl1 p1 vdd 0 outbuf_load
Xl2 p2 vdd 0 outbuf_load
Xl3 p3 vdd 0 outbuf_load
Xl4 p4 vdd 0 outbuf_load
Xl5 p5 vdd 0 outbuf_load
Xl6 p6 vdd 0 outbuf_load
Xl7 p7 vdd 0 outbuf_load
Ns0 0 p0 0 0 nmos_lvt l=20n nfin=2
Ns2 0 p2 0 0 nmos_lvt l=20n nfin=2
Ns4 0 p4 0 0 nmos_lvt l=20n nfin=2
Ns6 0 p6 0 0 nmos_lvt l=20n nfin=2

Cw_p0 p0 0 {cw}
Cw_p1 p1 0 {cw}
Cw_p2 p2 0 {cw}
Cw_p3 p3 0 {cw}
Cw_p4 p4 0 {cw}
Cw_p5 p5 0 {cw}
Cw_p6 p6 0 {cw}
Cw_p7 p7 0 {cw}
Cw_ictl ictl 0 {cw}
Cw_iref iref 0 {cw}

* equal pair levels, the state every inverter of the even ring accepts
.ic v(p0)=0 v(p4)=0 v(p1)=0.7 v(p5)=0.7 v(p2)=0 v(p6)=0 v(p3)=0.7 v(p7)=0.7

.control
let vh = 0.7
compose bands values 0 20 31
compose ends values 0 1 1
let ok = 1
let ib = 0
while ib < 3
  let band = bands[ib]
  let kc = floor(band/8)
  let bc = band - 8*kc
  let v0 = vh*(bc - 2*floor(bc/2))
  let v1 = vh*(floor(bc/2) - 2*floor(bc/4))
  let v2 = vh*floor(bc/4)
  let w0 = vh*(kc - 2*floor(kc/2))
  let w1 = vh*floor(kc/2)
  let vcode = vh*ends[ib]
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vk0 dc = $&w0
  alter vk1 dc = $&w1
  alter vc dc = $&vcode
  tran 1p 6n
  meas tran hold_p0 find v(p0) at=0.95n
  meas tran hold_p4 find v(p4) at=0.95n
  meas tran hold_top max v(p0) from=0.5n to=0.95n
  meas tran hold_bottom min v(p0) from=0.5n to=0.95n
  meas tran ta when v(p0)=0.35 rise=2 from=1n
  meas tran tb when v(p0)=0.35 rise=6 from=1n
  meas tran top max v(p0) from=4n to=6n
  meas tran bottom min v(p0) from=4n to=6n
  let f = 4/(tb - ta)/1e9
  let swing = top - bottom
  let hold_swing = hold_top - hold_bottom
  let code = 511*ends[ib]
  echo "band$&band code$&code hold_p0_v = $&hold_p0"
  echo "band$&band code$&code hold_p4_v = $&hold_p4"
  echo "band$&band code$&code hold_swing_v = $&hold_swing"
  echo "band$&band code$&code start_f_ghz = $&f"
  echo "band$&band code$&code start_swing_v = $&swing"
  if swing < 0.5
    let ok = 0
  end
  if hold_p4 - hold_p0 < 0.2
    let ok = 0
  end
  if hold_swing > 0.1
    let ok = 0
  end
  destroy tran1
  let ib = ib + 1
end
echo "start_ok = $&ok"
.endc
.end
