outbuf testbench: delay, duty error and power into 10 fF
.include header.spice
.include cells.spice
.option method=trap
* the operating point at -40 C needs a path to ground on every node
.option rshunt=1e10
.param fin=4.8e9

vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}

* rail-to-rail sine for a ring node, 500 ohm for the ring stage's output resistance
vin src 0 sin({vdd/2} {vdd/2} {fin})
rsrc src in 500
Cw_in in 0 {cw}

Xdut in out vddb 0 outbuf
Cload out 0 10f

.control
foreach f 4.8e9 3.2e9
  alterparam fin=$f
  reset
  let tper = 1/$f
  let tstop = 8*tper
  let tmeas = 4*tper
  tran 0.25p $&tstop
  meas tran vmid find v(vdd) at=1p
  let vh = vmid/2
  meas tran tin_r when v(in)=vh rise=1 td=$&tmeas
  meas tran tin_f when v(in)=vh fall=1 td=$&tmeas
  meas tran tout_r when v(out)=vh rise=1 td=$&tin_r
  meas tran tout_f when v(out)=vh fall=1 td=$&tin_f
  meas tran tout_r2 when v(out)=vh rise=2 td=$&tin_r
  let delay_rise_ps = (tout_r - tin_r)*1e12
  let delay_fall_ps = (tout_f - tin_f)*1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps)/2
  let duty_out = (tout_f - tout_r)/(tout_r2 - tout_r)
  if duty_out < 0
    let duty_out = duty_out + 1
  end
  let duty_err_pct = (duty_out - 0.5)*100
  let pbuf = -v(vddb)*i(vbuf)
  meas tran pavg avg pbuf from=$&tmeas to=$&tstop
  let power_four_uw = 4*pavg*1e6
  let fin_ghz = $f/1e9
  print fin_ghz delay_rise_ps delay_fall_ps delay_ps duty_err_pct power_four_uw
end
.endc
.end
