div16 testbench: division, I/Q order and power at 2, 4.8 and 8 GHz
.include header.spice
.include cells.spice
.option method=trap
* At -40 C the dynamic nodes of the TSPC stages leak so little that the operating point fails
* (NaN at the first Newton step). A 10 Gohm shunt on every node fixes it and droops a held node
* by well under 1 mV in a clock period.
.option rshunt=1e10
.param fclk=4.8e9

vsup vdd 0 {vdd}
vdiv vddd 0 {vdd}
vclkbuf vddc 0 {vdd}

* clock source, shaped by two inverters and an outbuf
vclk src 0 pulse(0 {vdd} 0 15p 15p {0.5/fclk-15p} {1/fclk})
rsrc src cin 50
Nsp1 c1 cin vdd vdd pmos_rvt l=20n nfin=4
Nsn1 c1 cin 0 0 nmos_rvt l=20n nfin=4
Nsp2 c2 c1 vdd vdd pmos_rvt l=20n nfin=2
Nsn2 c2 c1 0 0 nmos_rvt l=20n nfin=2
Xbuf c2 clk vddc 0 outbuf

* reset released after 200 ps, or held off for the recovery run
.param rst_held=0
vrst rst_n 0 pwl(0 {rst_held*vdd} 200p {rst_held*vdd} 220p {vdd})

* an illegal state (s0..s7 = 10011001) that takes the longest to recover;
* the reset overrides it in the ordinary runs
.ic v(s0)={vdd} v(s1)=0 v(s2)=0 v(s3)={vdd} v(s4)={vdd} v(s5)=0 v(s6)=0 v(s7)={vdd}
.ic v(xdut.q0)=0 v(xdut.q1)={vdd} v(xdut.q2)={vdd} v(xdut.q3)=0 v(xdut.q4)=0 v(xdut.q5)={vdd} v(xdut.q6)={vdd} v(xdut.q7)=0

Xdut clk rst_n i q s0 s1 s2 s3 s4 s5 s6 s7 vddd 0 div16

* forward drivers as loads
Xfi i fi vdd 0 fwdrv
Xfq q fq vdd 0 fwdrv
Cpi1 fi 0 100f
Lpi fi fim 1n
Rpi fim fin 0.5
Cpi2 fin 0 100f
Cqi1 fq 0 100f
Lqi fq fqm 1n
Rqi fqm fqn 0.5
Cqi2 fqn 0 100f

Cw_c1 c1 0 {cw}
Cw_c2 c2 0 {cw}
Cw_clk clk 0 {cw}
Cw_i i 0 {cw}
Cw_q q 0 {cw}

.control
* declared in the constant plot so that each new run still sees them
let tclk = 0
let tstop = 0
let tjudge = 0
let vh = 0
let ok = 1

foreach f 2e9 4.8e9 8e9
  alterparam fclk=$f
  reset
  let tclk = 1/$f
  let tstop = 220p + 40*tclk
  tran 0.5p $&tstop
  meas tran vsupply find v(vdd) at=1p
  let vh = vsupply/2
  * one divided period, after one period of settling
  meas tran ti1 when v(i)=vh rise=2
  meas tran ti2 when v(i)=vh rise=3
  meas tran tq1 when v(q)=vh rise=1 td=$&ti1
  meas tran tif when v(i)=vh fall=1 td=$&ti1
  let ratio = (ti2 - ti1)/tclk
  let duty = (tif - ti1)/(ti2 - ti1)
  let iq_quarter = (tq1 - ti1)/(ti2 - ti1)
  let pdiv = -v(vddd)*i(vdiv)
  meas tran pavg avg pdiv from=$&ti1 to=$&ti2
  let power_uw = pavg*1e6
  let pclk = -v(vddc)*i(vclkbuf)
  meas tran pclkavg avg pclk from=$&ti1 to=$&ti2
  let clock_buffer_uw = pclkavg*1e6
  let fclk_ghz = $f/1e9
  print fclk_ghz ratio duty iq_quarter power_uw clock_buffer_uw
  if abs(ratio - 16) > 0.01 or abs(iq_quarter - 0.25) > 0.01 or abs(duty - 0.5) > 0.02
    let ok = 0
  end
end

* recovery from the illegal state at 4.8 GHz, judged after 20 clocks
alterparam fclk=4.8e9
alterparam rst_held=1
reset
let tclk = 1/4.8e9
let tstop = 220p + 60*tclk
let tjudge = 220p + 20*tclk
tran 0.5p $&tstop
meas tran vsupply find v(vdd) at=1p
let vh = vsupply/2
meas tran tr1 when v(i)=vh rise=1 td=$&tjudge
meas tran tr2 when v(i)=vh rise=2 td=$&tjudge
meas tran trq when v(q)=vh rise=1 td=$&tr1
let recover_ratio = (tr2 - tr1)/tclk
let recover_iq = (trq - tr1)/(tr2 - tr1)
if abs(recover_ratio - 16) > 0.01 or abs(recover_iq - 0.25) > 0.01
  let ok = 0
end
let div_ok = ok
print recover_ratio recover_iq div_ok
.endc
.end
