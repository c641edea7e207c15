ring fine DAC: frequency against code in four bands
.include header.spice
.include cells.spice
.option method=trap

* supplies: ring, idac and bias, loads
vring vddr 0 {vdd}
vdac vdda 0 {vdd}
vload vdd 0 {vdd}

* controls, each a source behind 1k
ven sen 0 {vdd}
ren sen en 1k
vinj sinj 0 0
rinj sinj inj 1k
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0
vk0 sk0 0 0
vk1 sk1 0 0
vg0 sg0 0 {vdd}
vg1 sg1 0 0
vc0 sc0 0 0
vc1 sc1 0 0
vc2 sc2 0 0
vc3 sc3 0 0
vc4 sc4 0 0
vc5 sc5 0 0
vc6 sc6 0 0
vc7 sc7 0 0
vc8 sc8 0 0
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rk0 sk0 k0 1k
rk1 sk1 k1 1k
rg0 sg0 g0 1k
rg1 sg1 g1 1k
rc0 sc0 c0 1k
rc1 sc1 c1 1k
rc2 sc2 c2 1k
rc3 sc3 c3 1k
rc4 sc4 c4 1k
rc5 sc5 c5 1k
rc6 sc6 c6 1k
rc7 sc7 c7 1k
rc8 sc8 c8 1k

Xbias iref en vdda 0 bias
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

* start in the ring's own pattern: p0..p3 low, high, high, ... as one cycle of eight phases
.ic v(p0)=0 v(p1)=0 v(p2)=0.7 v(p3)=0.7 v(p4)=0.7 v(p5)=0.7 v(p6)=0 v(p7)=0

.control
save v(p0)
let vh = 0.7
compose bands values 0 8 20 31
compose codes values 0 128 255 256 384 511
let nc = length(codes)
let lsb_max = vector(2)
let carry_min = vector(2)
let carry_min[0] = 1000
let fc = vector(6)
let ib = 0
while ib < length(bands)
  let band = bands[ib]
  let kc = floor(band/8)
  let bc = band - 8*kc
  let v0 = vh*(bc - 2*floor(bc/2))
  let v1 = vh*(floor(bc/2) - 2*floor(bc/4))
  let v2 = vh*floor(bc/4)
  let w0 = vh*(kc - 2*floor(kc/2))
  let w1 = vh*floor(kc/2)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vk0 dc = $&w0
  alter vk1 dc = $&w1
  let tstop = 12e-9
  let ic = 0
  while ic < nc
    let code = codes[ic]
    let bit = 0
    while bit < 9
      let lv = vh*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      if bit = 0
        alter vc0 dc = $&lv
      end
      if bit = 1
        alter vc1 dc = $&lv
      end
      if bit = 2
        alter vc2 dc = $&lv
      end
      if bit = 3
        alter vc3 dc = $&lv
      end
      if bit = 4
        alter vc4 dc = $&lv
      end
      if bit = 5
        alter vc5 dc = $&lv
      end
      if bit = 6
        alter vc6 dc = $&lv
      end
      if bit = 7
        alter vc7 dc = $&lv
      end
      if bit = 8
        alter vc8 dc = $&lv
      end
      let bit = bit + 1
    end
    tran 1p $&tstop
    meas tran ta when v(p0)=0.35 rise=4
    meas tran tb when v(p0)=0.35 rise=14
    let fc[ic] = 10/(tb - ta)
    let fg = fc[ic]/1e9
    echo "band$&band code$&code f_ghz = $&fg"
    let tstop = min(15/fc[ic], 12e-9)
    let ic = ic + 1
  end
* LSB as the steepest segment, in % of f; the major carry as one code step over the mean LSB
  let ic = 1
  while ic < nc
    let lsb = 100*(fc[ic] - fc[ic-1])/(codes[ic] - codes[ic-1])/fc[ic-1]
    if lsb > lsb_max[0]
      let lsb_max[0] = lsb
    end
    let ic = ic + 1
  end
  let mean = (fc[nc-1] - fc[0])/511
  let carry = (fc[3] - fc[2])/mean
  if carry < carry_min[0]
    let carry_min[0] = carry
  end
  let range = 100*(fc[nc-1]/fc[0] - 1)
  echo "band$&band dac_range_pct = $&range"
  echo "band$&band carry_lsb = $&carry"
  let ib = ib + 1
end
let lm = lsb_max[0]
let cm = carry_min[0]
echo "lsb_max_pct = $&lm"
echo "carry_min_lsb = $&cm"
.endc
.end
