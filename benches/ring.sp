ring tuning: every band at both ends of the fine DAC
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
let flo = vector(32)
let fhi = vector(32)
let tstop = 4e-9
let band = 0
while band < 32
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
  let end = 0
  while end < 2
    let vcode = vh*end
    alter vc dc = $&vcode
    tran 1p $&tstop
    meas tran ta when v(p0)=0.35 rise=2
    meas tran tb when v(p0)=0.35 rise=6
    let f = 4/(tb - ta)
    if end = 0
      let flo[band] = f
    else
      let fhi[band] = f
    end
    let end = end + 1
  end
  let tstop = min(8/flo[band], 6e-9)
  let band = band + 1
end

* per-band figures
let band = 0
while band < 32
  let a = flo[band]/1e9
  let b = fhi[band]/1e9
  let r = 100*(fhi[band]/flo[band] - 1)
  echo "band$&band f_c0_ghz = $&a"
  echo "band$&band f_c511_ghz = $&b"
  echo "band$&band dac_range_pct = $&r"
  let band = band + 1
end

* steps and overlaps; a pair counts when either band reaches into 3.2-4.8 GHz
let step_max = -100
let step_min = 100
let ovl_min = 1000
let ovl_all = 1000
let margin_min = 1000
let band = 0
while band < 31
  let step = 100*(flo[band+1]/flo[band] - 1)
  let spanlo = fhi[band] - flo[band]
  let spanhi = fhi[band+1] - flo[band+1]
  let ovl = 100*(fhi[band] - flo[band+1])/min(spanlo, spanhi)
  let margin = 100*(fhi[band]/flo[band] - 1) - 1.1*step
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  if ovl < ovl_all
    let ovl_all = ovl
  end
  if margin < margin_min
    let margin_min = margin
  end
  let reach = (fhi[band] ge 3.2e9 and flo[band] le 4.8e9) or (fhi[band+1] ge 3.2e9 and flo[band+1] le 4.8e9)
  if reach
    if ovl < ovl_min
      let ovl_min = ovl
    end
  end
  echo "band$&band step_pct = $&step"
  echo "band$&band overlap_pct = $&ovl"
  let band = band + 1
end
let fmin_ghz = flo[0]/1e9
let fmax_ghz = fhi[31]/1e9
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "overlap_pct = $&ovl_min"
echo "overlap_all_pct = $&ovl_all"
echo "dac_margin_pct = $&margin_min"
.endc
.end
