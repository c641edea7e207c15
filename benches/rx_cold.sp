rx at every trim code from its operating point, trap at steps of at most 2 ps; run it at ff_cold
.include header.spice
.include cells.spice
* rshunt as in every deck at -40 C: without it the operating point failed with NaN at one code of 128
* (99 at ff_cold), and a bare two-inverter chain fails or passes with its fin counts alone
.option method=trap rshunt=1e9
.param code=64

vsup vdd 0 {vdd}

* both references through their 50 ohm sources, Q rising while I is high
vsrc_i src_i 0 pwl(0 0 300p 0 320p {vdd} 800p {vdd} 820p 0)
vsrc_q src_q 0 pwl(0 0 550p 0 570p {vdd})
rsrc_i src_i in_i 50
rsrc_q src_q in_q 50
Cw_in_i in_i 0 {cw}
Cw_in_q in_q 0 {cw}

* the two receivers as in the assembly, Q's trim held at mid
Xrx_i in_i ri t0 t1 t2 t3 t4 t5 t6 vdd 0 rx
Xrx_q in_q rq 0 0 0 0 0 0 vdd vdd 0 rx
Xxor ri rq x vdd 0 xor2
Xck ri ck vdd 0 outbuf
Cw_ri ri 0 {cw}
Cw_rq rq 0 {cw}
Cw_x x 0 {cw}
Cw_ck ck 0 {cw}

* trim code, offset binary, behind 100 ohm like a logic output
vt0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 t6s 0 {vdd*(floor(code/64)-2*floor(code/128))}
rt0 t0s t0 100
rt1 t1s t1 100
rt2 t2s t2 100
rt3 t3s t3 100
rt4 t4s t4 100
rt5 t5s t5 100
rt6 t6s t6 100

* Every code runs from its own operating point, and any code that stops fails the deck.
.control
let rise = vector(128)
let fall = vector(128)
let c = 0
while c < 128
  alterparam code = $&c
  reset
  echo "trim code $&c"
  tran 2p 1.2n 0 2p
  meas tran vrail find v(vdd) at=100p
  let half = vrail/2
  meas tran dr trig v(in_i) val=$&half rise=1 targ v(ri) val=$&half rise=1
  meas tran df trig v(in_i) val=$&half fall=1 targ v(ri) val=$&half fall=1
  let rise[c] = dr*1e12
  let fall[c] = df*1e12
  let c = c + 1
end
let skew_0_ps = rise[0] - fall[0]
let skew_64_ps = rise[64] - fall[64]
let skew_127_ps = rise[127] - fall[127]
print skew_0_ps skew_64_ps skew_127_ps
.endc
.end
