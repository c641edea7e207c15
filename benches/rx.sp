rx testbench: rise/fall delay, trim range and step, power at 300 MHz
.include header.spice
.include cells.spice
.option method=trap
.param code=64 tper=0.5n

* Supplies ramp from zero and every run starts with uic: at -40 C the operating point of this deck
* still fails with NaN at an odd code, while the ramp settles it every time.
vsup vdd 0 pwl(0 0 50p {vdd})
vrx vddr 0 pwl(0 0 50p {vdd})

* reference through its 50 ohm source
vsrc src 0 pulse(0 {vdd} 200p 20p 20p {tper/2-20p} {tper})
rsrc src in 50
Cw_in in 0 {cw}

Xdut in out t0 t1 t2 t3 t4 t5 t6 vddr 0 rx

* loads as in the tile: the XOR and the logic clock buffer
Xxor out 0 y vdd 0 xor2
Xck out ck vdd 0 outbuf
Cw_out out 0 {cw}
Cw_y y 0 {cw}
Cw_ck ck 0 {cw}

* trim code, offset binary
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 t6 0 {vdd*(floor(code/64)-2*floor(code/128))}

.control
let skew = vector(128)
let rise = vector(128)
let fall = vector(128)
let c = 0
while c < 128
  alterparam code = $&c
  reset
  tran 1p 0.65n uic
  meas tran vrail find v(vddr) at=150p
  let half = vrail/2
  meas tran dr trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  meas tran df trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
  let rise[c] = dr*1e12
  let fall[c] = df*1e12
  let skew[c] = (dr - df)*1e12
  let c = c + 1
end

* step and monotonicity over the whole code
let step_max = 0
let step_min = 1e3
let c = 0
while c < 127
  let st = skew[c] - skew[c+1]
  if st > step_max
    let step_max = st
  end
  if st < step_min
    let step_min = st
  end
  let c = c + 1
end

* steps at the carries into bits 4, 5 and 6
let step_15_ps = skew[15] - skew[16]
let step_31_ps = skew[31] - skew[32]
let step_47_ps = skew[47] - skew[48]
let step_63_ps = skew[63] - skew[64]
let step_79_ps = skew[79] - skew[80]
let step_95_ps = skew[95] - skew[96]
let step_111_ps = skew[111] - skew[112]
print step_15_ps step_31_ps step_47_ps step_63_ps step_79_ps step_95_ps step_111_ps

let rise_64_ps = rise[64]
let fall_64_ps = fall[64]
let skew_64_ps = skew[64]
let skew_0_ps = skew[0]
let skew_127_ps = skew[127]
let range_up_ps = skew[0] - skew[64]
let range_down_ps = skew[64] - skew[127]
let step_max_ps = step_max
let step_min_ps = step_min
print rise_64_ps fall_64_ps skew_64_ps skew_0_ps skew_127_ps range_up_ps range_down_ps step_max_ps step_min_ps

* power at 300 MHz, mid code
alterparam code = 64
alterparam tper = 3.3333n
reset
tran 1p 7n uic
meas tran irx avg i(vrx) from=3.55n to=6.8833n
meas tran vrail avg v(vddr) from=3.55n to=6.8833n
let power_uw = -irx*vrail*1e6
print power_uw
.endc
.end
