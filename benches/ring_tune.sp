ring tuning curve: frequency against the fine code in one band
.include header.spice
.include cells.spice
.option method=trap
* 10 Gohm on every node: the idac and bias operating point is missed at ff_cold without it
.option rshunt=1e10

* supplies: ring, idac and bias, the loads
vring vddr 0 {vdd}
vdac vdda 0 {vdd}
vload vdd 0 {vdd}

* band from the command line (--param band=N, no default), gain 1, each control a source behind 1k
.subckt level out bit=0
vsrc src 0 {bit*vdd}
rsrc src out 1k
.ends level
Xb0 b0 level bit={floor(band/1)-2*floor(band/2)}
Xb1 b1 level bit={floor(band/2)-2*floor(band/4)}
Xb2 b2 level bit={floor(band/4)-2*floor(band/8)}
Xk0 k0 level bit={floor(band/8)-2*floor(band/16)}
Xk1 k1 level bit={floor(band/16)-2*floor(band/32)}
vband band_value 0 {band}
Xg0 g0 level bit=1
Xg1 g1 level bit=0
Xinj inj level bit=0
Xen en level bit=1
Xben ben level bit=1
vc0 sc0 0 0
vc1 sc1 0 0
vc2 sc2 0 0
vc3 sc3 0 0
vc4 sc4 0 0
vc5 sc5 0 0
vc6 sc6 0 0
vc7 sc7 0 0
vc8 sc8 0 0
rc0 sc0 c0 1k
rc1 sc1 c1 1k
rc2 sc2 c2 1k
rc3 sc3 c3 1k
rc4 sc4 c4 1k
rc5 sc5 c5 1k
rc6 sc6 c6 1k
rc7 sc7 c7 1k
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
let codes = vector(10)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 128
let codes[3] = 192
let codes[4] = 255
let codes[5] = 256
let codes[6] = 320
let codes[7] = 384
let codes[8] = 448
let codes[9] = 511
let freq = vector(10)
let vh = @vring[dc]
let bandn = @vband[dc]
let tstop = 6e-9
let n = 0
while n < 10
  let rest = codes[n]
  let bit = 0
  while bit < 9
    let level = vh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  tran 1p $&tstop
  let d = v(p0) - v(p4)
  meas tran ta when d=0 rise=3
  meas tran tb when d=0 rise=11
  let freq[n] = 8/(tb - ta)
  destroy tran1
  let tstop = 3e-9 + 12/freq[n]
  let n = n + 1
end

* curve, gain and the largest local step
let n = 0
let lsb_max = 0
while n < 10
  let c = codes[n]
  let f = freq[n]/1e9
  echo "band$&bandn code$&c f_ghz = $&f"
  if n > 0
    let slope = 100*(freq[n] - freq[n-1])/(codes[n] - codes[n-1])/freq[n-1]
    if slope > lsb_max
      let lsb_max = slope
    end
  end
  let n = n + 1
end
let range_pct = 100*(freq[9]/freq[0] - 1)
let lsb_mean_pct = range_pct/511
let carry_lsb_pct = 100*(freq[5]/freq[4] - 1)
echo "band$&bandn dac_range_pct = $&range_pct"
echo "band$&bandn lsb_mean_pct = $&lsb_mean_pct"
echo "band$&bandn lsb_max_pct = $&lsb_max"
echo "band$&bandn carry_lsb_pct = $&carry_lsb_pct"
.endc
.end
