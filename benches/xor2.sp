xor2 testbench: I path rise/fall asymmetry through the receivers, XOR power
.include header.spice
.include cells.spice
.option method=trap
.param fref=300e6

* Supplies ramp from zero and the run starts with uic, as in the rx bench, because the receivers'
* operating point is not found at -40 C for every code.
vsup vdd 0 pwl(0 0 50p {vdd})
vxor vddx 0 pwl(0 0 50p {vdd})

* I and Q through their 50 ohm sources, Q a quarter period late
vi si 0 pulse(0 {vdd} 300p 20p 20p {1/(2*fref)-20p} {1/fref})
vq sq 0 pulse(0 {vdd} {300p+1/(4*fref)} 20p 20p {1/(2*fref)-20p} {1/fref})
ri si ref_i 50
rq sq ref_q 50
Cw_ref_i ref_i 0 {cw}
Cw_ref_q ref_q 0 {cw}

* receivers at mid trim (64), the I one also loaded by the logic clock buffer
vmid mid 0 pwl(0 0 50p {vdd})
Xrx_i ref_i ri 0 0 0 0 0 0 mid vdd 0 rx
Xrx_q ref_q rq 0 0 0 0 0 0 mid vdd 0 rx
Xck ri ck_ref vdd 0 outbuf

Xdut ri rq x vddx 0 xor2

* the pulse generator as the load, its header gate behind 1k
victl sictl 0 pwl(0 0 50p {vdd*0.45})
rictl sictl ictl 1k
Xpulse x vdd ictl 0 0 0 inj smp stb vdd 0 pulsegen

Cw_ri ri 0 {cw}
Cw_rq rq 0 {cw}
Cw_ck_ref ck_ref 0 {cw}
Cw_x x 0 {cw}
Cw_inj inj 0 {cw}
Cw_smp smp 0 {cw}
Cw_stb stb 0 {cw}
Cw_ictl ictl 0 {cw}

.control
tran 1p 7.6n uic
meas tran vh find v(vdd) at=1n
let half = vh/2

* second reference cycle: I rising and falling, and the x edge each makes
meas tran tir when v(ref_i)=$&half rise=2
meas tran tif when v(ref_i)=$&half fall=2
meas tran tar when v(ri)=$&half rise=1 td=$&tir
meas tran taf when v(ri)=$&half fall=1 td=$&tif
meas tran txr when v(x)=$&half rise=1 td=$&tir
meas tran txf when v(x)=$&half rise=1 td=$&tif
let tend = tir + 1/300e6
meas tran ix avg i(vxor) from=$&tir to=$&tend

let rise_path_ps = (txr - tir)*1e12
let fall_path_ps = (txf - tif)*1e12
let asymmetry_ps = rise_path_ps - fall_path_ps
let rx_skew_ps = (tar - tir - taf + tif)*1e12
let xor_skew_ps = (txr - tar - txf + taf)*1e12
let xor_power_uw = -ix*vh*1e6
print rise_path_ps fall_path_ps asymmetry_ps rx_skew_ps xor_skew_ps xor_power_uw
.endc
.end
