* sampler null after the offset calibration: one injection a point, bisected, for the mismatch seeds
* ring frequency ahead of the header, so that a header's own fring wins
.param fring=4.8e9
.include header.spice
.include cells.spice
* rshunt 1e9: with 1e10 one seed found no operating point at ff_cold (code 38, cal high)
.option method=trap rshunt=1e9
.csparam vhalf={vdd/2}

* timing
.param period={1/fring} width={period/4} tinj={8*period}
.param tc=250p tstop={tc+200p} toff=0
.param cal=0 otrim=32
.param rsource=300 edge=15p delay=8p
.csparam tsearch={tc-period/2} tread={tc+180p} tfinish={tstop}

Vdd vdd 0 {vdd}

* ring phases, p0 rising toff after the pulse centre
Bp0 p0_source 0 V = {vdd}/2 + {vdd}/2*sin(2*3.14159265358979*{fring}*(time - {tc} - {toff}))
Bp4 p4_source 0 V = {vdd} - v(p0_source)
Bp2 p2_source 0 V = {vdd}/2 + {vdd}/2*sin(2*3.14159265358979*{fring}*(time - {tc} - {period}/4 - {toff}))
Bp6 p6_source 0 V = {vdd} - v(p2_source)
Rp0 p0_source p0 {rsource}
Rp4 p4_source p4 {rsource}
Rp2 p2_source p2 {rsource}
Rp6 p6_source p6 {rsource}

* strobes from inverters
Vinj inj_in 0 PULSE({vdd} 0 {tc-width/2-delay-edge/2} {edge} {edge} {width-edge} {tinj})
Vsmp smp_in 0 PULSE({vdd} 0 {tc-delay-edge/2} {edge} {edge} {tinj/2-width/2-edge} {tinj})
Vstb stb_in 0 PULSE({vdd} 0 {tc+width/2-delay-edge/2} {edge} {edge} {tinj/2-width-edge} {tinj})
Nip inj inj_in vdd vdd pmos_rvt l=20n nfin=4
Nin inj inj_in 0 0 nmos_rvt l=20n nfin=4
Nsp smp smp_in vdd vdd pmos_rvt l=20n nfin=2
Nsn smp smp_in 0 0 nmos_rvt l=20n nfin=2
Ntp stb stb_in vdd vdd pmos_rvt l=20n nfin=2
Ntn stb stb_in 0 0 nmos_rvt l=20n nfin=2

* loads
Cinj inj 0 1f
Cdec dec 0 1f
Cpol pol 0 1f

* calibration and trim code
Vcal cal 0 {vdd*cal}
Vo0 o0 0 {vdd*(otrim - 2*floor(otrim/2))}
Vo1 o1 0 {vdd*(floor(otrim/2) - 2*floor(otrim/4))}
Vo2 o2 0 {vdd*(floor(otrim/4) - 2*floor(otrim/8))}
Vo3 o3 0 {vdd*(floor(otrim/8) - 2*floor(otrim/16))}
Vo4 o4 0 {vdd*(floor(otrim/16) - 2*floor(otrim/32))}
Vo5 o5 0 {vdd*(floor(otrim/32) - 2*floor(otrim/64))}

Xsampler p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 vdd 0 sampler

* benches/sampler_offset.py runs this netlist with its own control blocks, on this calibration's steps and this
* bisection's grid and with the same measures, so a change to either belongs in both.
.control
* calibration: a SAR over otrim from the MSB with cal high, one decision a bit
alterparam toff = 0
alterparam cal = 1
let code = 0
let weight = 32
repeat 6
  setplot const
  let trial = code + weight
  alterparam otrim = $&trial
  reset
  tran 2p $&tfinish
  meas tran decision find v(dec) at=$&tread
  if decision > vhalf
    let code = trial
  end
  let weight = weight/2
end
setplot const
echo "otrim = $&code"

* null at the calibrated code
alterparam cal = 0
alterparam otrim = $&code
set lo = -40e-12
set hi = 40e-12
repeat 9
  setplot const
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam toff = $midv
  reset
  tran 2p $&tfinish
  meas tran inj_rise when v(inj)=$&vhalf rise=1
  meas tran inj_fall when v(inj)=$&vhalf fall=1
  let split = v(p0)-v(p4)
  meas tran cross when split=0 rise=1 td=$&tsearch
  meas tran decision find v(dec) at=$&tread
  let shift = cross - (inj_rise + inj_fall)/2
  if decision > vhalf
    set lo = "$&mid"
    set lo_shift = "$&shift"
  else
    set hi = "$&mid"
    set hi_shift = "$&shift"
  end
end
if $lo = -40e-12
  echo "Error: the null lies below the bisection range"
end
if $hi = 40e-12
  echo "Error: the null lies above the bisection range"
end
let null_ps = 1e12*($lo_shift + $hi_shift)/2
echo "null_ps = $&null_ps"
.endc
.end
