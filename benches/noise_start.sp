bias and idac from en rising: the mirror filter charges before its bypass opens
.include header.spice
.include cells.spice
* 10 Gohm on every node, as the other idac and bias decks
.option method=trap rshunt=1e10

* supplies and the ring's and pulse generator's header gates as the load on ictl
vdac vdda 0 {vdd}
Nheaders vdda ictl vdda vdda pmos_rvt l=20n nfin=1320

* band 17, code 274, gain 1, each a source behind 1k
vc0 sc0 0 0
vc1 sc1 0 {vdd}
vc2 sc2 0 0
vc3 sc3 0 0
vc4 sc4 0 {vdd}
vc5 sc5 0 0
vc6 sc6 0 0
vc7 sc7 0 0
vc8 sc8 0 {vdd}
vg0 sg0 0 {vdd}
vg1 sg1 0 0
vk0 sk0 0 0
vk1 sk1 0 {vdd}
rc0 sc0 c0 1k
rc1 sc1 c1 1k
rc2 sc2 c2 1k
rc3 sc3 c3 1k
rc4 sc4 c4 1k
rc5 sc5 c5 1k
rc6 sc6 c6 1k
rc7 sc7 c7 1k
rc8 sc8 c8 1k
rg0 sg0 g0 1k
rg1 sg1 g1 1k
rk0 sk0 k0 1k
rk1 sk1 k1 1k

* en rising at 50 ps with a 20 ps edge, as the logic's output
ven sen 0 pwl(0 0 50p 0 70p {vdd})
ren sen en 1k

Xbias iref en vdda 0 bias
Xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 g0 g1 k0 k1 iref ictl vdda 0 idac
Cw_iref iref 0 {cw}
Cw_ictl ictl 0 {cw}

* 128 reference cycles at 300 MHz are 427 ns; the run goes on to 600 ns
.tran 2p 600n 0 20p

.control
run
* 0.33 V is half of the lowest supply
meas tran release_s when v(xbias.fast)=0.33 fall=1
meas tran ictl_end find v(ictl) at=599n
let error = abs(v(ictl) - ictl_end)
* 0.1 mV on ictl is about 0.1 % of the ring current
meas tran settled_s when error=1e-4 fall=1
meas tran release_error find error at=$&release_s
let release_ns = 1e9*release_s
let settled_ns = 1e9*settled_s
let release_error_mv = 1e3*release_error
let margin = release_s/settled_s
echo "release_ns = $&release_ns"
echo "settled_ns = $&settled_ns"
echo "release_error_mv = $&release_error_mv"
echo "release_margin = $&margin"
.endc
.end
