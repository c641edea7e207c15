ring tuning ends: band 0 at code 0 and band 31 at code 511
.include header.spice
.include cells.spice
.option method=trap
* 10 Gohm on every node: the idac and bias operating point is missed at ff_cold without it
.option rshunt=1e10

* supplies: ring, idac and bias, the loads
vring vddr 0 {vdd}
vdac vdda 0 {vdd}
vload vdd 0 {vdd}

* controls, each a source behind 1k; the run sets band and code
.subckt level out bit=0
vsrc src 0 {bit*vdd}
rsrc src out 1k
.ends level
Xg0 g0 level bit=1
Xg1 g1 level bit=0
Xinj inj level bit=0
Xen en level bit=1
Xben ben level bit=1
vb0 sb0 0 0
rb0 sb0 b0 1k
vb1 sb1 0 0
rb1 sb1 b1 1k
vb2 sb2 0 0
rb2 sb2 b2 1k
vk0 sk0 0 0
rk0 sk0 k0 1k
vk1 sk1 0 0
rk1 sk1 k1 1k
vc0 sc0 0 0
rc0 sc0 c0 1k
vc1 sc1 0 0
rc1 sc1 c1 1k
vc2 sc2 0 0
rc2 sc2 c2 1k
vc3 sc3 0 0
rc3 sc3 c3 1k
vc4 sc4 0 0
rc4 sc4 c4 1k
vc5 sc5 0 0
rc5 sc5 c5 1k
vc6 sc6 0 0
rc6 sc6 c6 1k
vc7 sc7 0 0
rc7 sc7 c7 1k
vc8 sc8 0 0
rc8 sc8 c8 1k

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

* one cycle's pattern, so the ring runs from the first step
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}

.control
* the slowest setting, then the fastest
let vh = @vring[dc]
let freq = vector(2)
let setting = 0
let tstop = 8e-9
while setting < 2
  let level = vh*setting
  let bit = 0
  while bit < 9
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter vk0 dc = $&level
  alter vk1 dc = $&level
  tran 1p $&tstop
  let d = v(p0) - v(p4)
  meas tran ta when d=0 rise=3
  meas tran tb when d=0 rise=11
  let freq[setting] = 8/(tb - ta)
  destroy tran1
  let tstop = 4e-9
  let setting = setting + 1
end
let fmin_ghz = freq[0]/1e9
let fmax_ghz = freq[1]/1e9
echo "band0_code0 fmin_ghz = $&fmin_ghz"
echo "band31_code511 fmax_ghz = $&fmax_ghz"
.endc
.end
