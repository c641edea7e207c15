fwdrv testbench: far-end edge, rise/fall skew and power through the bond
.include header.spice
.include cells.spice
.option method=trap
* the operating point at -40 C needs a path to ground on every node
.option rshunt=1e10
.param fref=3e8

vsup vdd 0 {vdd}
vdrv vddf 0 {vdd}

* divided clock, through two inverters sized as div16's tap
vsrc src 0 pulse(0 {vdd} 0 20p 20p {0.5/fref-20p} {1/fref})
rsrc src sa 50
Nsp1 sb sa vdd vdd pmos_rvt l=20n nfin=2
Nsn1 sb sa 0 0 nmos_rvt l=20n nfin=2
Nsp2 in sb vdd vdd pmos_rvt l=20n nfin=2
Nsn2 in sb 0 0 nmos_rvt l=20n nfin=2
Cw_sb sb 0 {cw}
Cw_in in 0 {cw}

Xdut in out vddf 0 fwdrv

* bond and the next tile's receiver input
Cpad out 0 100f
Lbond out mid 1n
Rbond mid far 0.5
Cfar far 0 100f
Nrp rxo far vdd vdd pmos_rvt l=20n nfin=4
Nrn rxo far 0 0 nmos_rvt l=20n nfin=4
Crx rxo 0 1f

.control
let tper = 1/3e8
let tstop = 3*tper
tran 0.2p $&tstop
meas tran vmid find v(vdd) at=1p
let v10 = 0.1*vmid
let v50 = 0.5*vmid
let v90 = 0.9*vmid
let t0 = tper
let t1 = 2*tper
meas tran tin_r when v(in)=v50 rise=1 td=$&t0
meas tran tin_f when v(in)=v50 fall=1 td=$&t0
meas tran tfar_r when v(far)=v50 rise=1 td=$&tin_r
meas tran tfar_f when v(far)=v50 fall=1 td=$&tin_f
meas tran tr10 when v(far)=v10 rise=1 td=$&tin_r
meas tran tr90 when v(far)=v90 rise=1 td=$&tin_r
meas tran tf90 when v(far)=v90 fall=1 td=$&tin_f
meas tran tf10 when v(far)=v10 fall=1 td=$&tin_f
let rise_ps = (tr90 - tr10)*1e12
let fall_ps = (tf10 - tf90)*1e12
let edge_ps = rise_ps
if fall_ps > edge_ps
  let edge_ps = fall_ps
end
let delay_rise_ps = (tfar_r - tin_r)*1e12
let delay_fall_ps = (tfar_f - tin_f)*1e12
let skew_ps = delay_rise_ps - delay_fall_ps

* ringing after each edge, as the nearest approach to mid-rail once past 90 %
meas tran vlow_after_rise min v(far) from=$&tr90 to=$&tin_f
meas tran vhigh_after_fall max v(far) from=$&tf10 to=$&t1
meas tran vpeak max v(far) from=$&t0 to=$&t1
meas tran vdip min v(far) from=$&t0 to=$&t1
let ring_margin_mv = vlow_after_rise - v50
if v50 - vhigh_after_fall < ring_margin_mv
  let ring_margin_mv = v50 - vhigh_after_fall
end
let ring_margin_mv = ring_margin_mv*1e3
let overshoot_mv = (vpeak - vmid)*1e3
let undershoot_mv = -vdip*1e3

let pdrv = -v(vddf)*i(vdrv)
meas tran pavg avg pdrv from=$&t0 to=$&t1
let power_two_uw = 2*pavg*1e6
print rise_ps fall_ps edge_ps delay_rise_ps delay_fall_ps skew_ps ring_margin_mv overshoot_mv undershoot_mv power_two_uw
.endc
.end
