idac and bias: header current against the codes, DC
.include header.spice
.include cells.spice
* 10 Gohm on every node: the idac and bias operating point is missed at ff_cold without it
.option rshunt=1e10

* supplies and a ring header copy as the probe
vdac vdda 0 {vdd}
vprobe pd 0 {vdd/2}
Nprobe pd ictl vdda vdda pmos_rvt l=20n nfin=60

* codes, each a source behind 1k
vc0 sc0 0 0
vc1 sc1 0 0
vc2 sc2 0 0
vc3 sc3 0 0
vc4 sc4 0 0
vc5 sc5 0 0
vc6 sc6 0 0
vc7 sc7 0 0
vc8 sc8 0 0
vd sd 0 0
vg0 sg0 0 {vdd}
vg1 sg1 0 0
vk0 sk0 0 0
vk1 sk1 0 0
ven sen 0 {vdd}
rc0 sc0 c0 1k
rc1 sc1 c1 1k
rc2 sc2 c2 1k
rc3 sc3 c3 1k
rc4 sc4 c4 1k
rc5 sc5 c5 1k
rc6 sc6 c6 1k
rc7 sc7 c7 1k
rc8 sc8 c8 1k
rd sd d 1k
rg0 sg0 g0 1k
rg1 sg1 g1 1k
rk0 sk0 k0 1k
rk1 sk1 k1 1k
ren sen en 1k

Xbias iref en vdda 0 bias
Xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 d g0 g1 k0 k1 iref ictl vdda 0 idac

.control
let vh = @vdac[dc]

* each coarse step at the code ends and the major carry, gain 1
let codes = vector(4)
let codes[0] = 0
let codes[1] = 255
let codes[2] = 256
let codes[3] = 511
let k = 0
let worst_carry = 100
let worst_monotonic = 100
let base_prev = 0
while k < 4
  let kb0 = vh*(k - 2*floor(k/2))
  let kb1 = vh*floor(k/2)
  alter vk0 dc = $&kb0
  alter vk1 dc = $&kb1
  let cur = vector(4)
  let n = 0
  while n < 4
    let rest = codes[n]
    let bit = 0
    while bit < 9
      let level = vh*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let cur[n] = i(vprobe)
    destroy all
    let n = n + 1
  end
  let span_pct = 100*(cur[3]/cur[0] - 1)
  let lsb_pct = span_pct/511
  let carry_lsb = (cur[2] - cur[1])/((cur[3] - cur[0])/511)
  let c0 = cur[0]*1e6
  let c511 = cur[3]*1e6
  echo "k$&k probe_c0_ua = $&c0"
  echo "k$&k probe_c511_ua = $&c511"
  echo "k$&k current_span_pct = $&span_pct"
  echo "k$&k carry_step_lsb = $&carry_lsb"
  if carry_lsb < worst_carry
    let worst_carry = carry_lsb
  end
  if k > 0
    let ratio = cur[0]/base_prev
    echo "k$&k coarse_ratio = $&ratio"
  end
  let base_prev = cur[0]
  let k = k + 1
end
echo "carry_step_min_lsb = $&worst_carry"

* gain settings at k = 2, code ends
alter vk0 dc = 0
alter vk1 dc = $&vh
let g = 0
while g < 4
  let gb0 = vh*(g - 2*floor(g/2))
  let gb1 = vh*floor(g/2)
  alter vg0 dc = $&gb0
  alter vg1 dc = $&gb1
  let ends = vector(2)
  let n = 0
  while n < 2
    let level = vh*n
    let bit = 0
    while bit < 9
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let ends[n] = i(vprobe)
    destroy all
    let n = n + 1
  end
  let span = 100*(ends[1]/ends[0] - 1)
  echo "g$&g current_span_pct = $&span"
  let g = g + 1
end

* the dither leg at k = 2, gain 1: code 255 with and without it against code 256, and the LSB from the code ends
alter vg0 dc = $&vh
alter vg1 dc = 0
let points = vector(5)
let point_codes = vector(5)
let point_codes[0] = 0
let point_codes[1] = 511
let point_codes[2] = 255
let point_codes[3] = 255
let point_codes[4] = 256
let n = 0
while n < 5
  let rest = point_codes[n]
  let bit = 0
  while bit < 9
    let level = vh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let level = 0
  if n eq 3
    let level = vh
  end
  alter vd dc = $&level
  op
  let points[n] = i(vprobe)
  destroy all
  let n = n + 1
end
alter vd dc = 0
let lsb = (points[1] - points[0])/511
let dither_step = (points[3] - points[2])/lsb
let dither_carry = (points[4] - points[3])/lsb
echo "dither_step_lsb = $&dither_step"
echo "dither_to_carry_lsb = $&dither_carry"

* supply of idac and bias with the probe taken out, k = 2, gain 1, mid code
op
let supply_ua = -1e6*(@vdac[i] + i(vprobe))
let power_mw = supply_ua*vh*1e-3
echo "idac_bias_supply_ua = $&supply_ua"
echo "idac_bias_power_mw = $&power_mw"
.endc
.end
