* sampler testbench: null, decision time, polarity, power and the calibration's reach at 16 x f_ref
* ring frequency ahead of the header, so that a header's own fring wins
.param fring=4.8e9
.include header.spice
.include cells.spice
.option method=trap rshunt=1e10
.csparam vsupply={vdd} vhalf={vdd/2}

* timing
* The second injection is the one judged; the first sets the latches to the opposite decision.
.param period={1/fring} width={period/4} tinj={8*period}
.param tc1=150p tc2={tc1+tinj} tsplit={tc1+tinj/2} tstop={tc2+200p}
.param toff=0 preset=5p
* A mismatch-free sampler calibrates to code 31, the last code whose offset reads positive.
.param cal=0 otrim=31
.param rsource=300 edge=15p delay=8p
.csparam tsearch={tc2-period/2} tread={tc2+150p} tstart={tc1-100p} tend={tc2-100p} tfinish={tstop} halfperiod={period/2}

Vdd vdd 0 {vdd}
Vsampler vsampler 0 {vdd}

* ring phases, p0 rising toff after the pulse centre
Bp0 p0_source 0 V = {vdd}/2 + {vdd}/2*sin(2*3.14159265358979*{fring}*(time - {tc1} - (time < {tsplit} ? {preset} : {toff})))
Bp4 p4_source 0 V = {vdd} - v(p0_source)
Bp2 p2_source 0 V = {vdd}/2 + {vdd}/2*sin(2*3.14159265358979*{fring}*(time - {tc1} - {period}/4 - (time < {tsplit} ? {preset} : {toff})))
Bp6 p6_source 0 V = {vdd} - v(p2_source)
Rp0 p0_source p0 {rsource}
Rp4 p4_source p4 {rsource}
Rp2 p2_source p2 {rsource}
Rp6 p6_source p6 {rsource}

* strobes from inverters, as the pulse generator drives them
Vinj inj_in 0 PULSE({vdd} 0 {tc1-width/2-delay-edge/2} {edge} {edge} {width-edge} {tinj})
Vsmp smp_in 0 PULSE({vdd} 0 {tc1-delay-edge/2} {edge} {edge} {tinj/2-width/2-edge} {tinj})
Vstb stb_in 0 PULSE({vdd} 0 {tc1+width/2-delay-edge/2} {edge} {edge} {tinj/2-width-edge} {tinj})
Nip inj inj_in vdd vdd pmos_rvt l=20n nfin=4
Nin inj inj_in 0 0 nmos_rvt l=20n nfin=4
Nsp smp smp_in vdd vdd pmos_rvt l=20n nfin=2
Nsn smp smp_in 0 0 nmos_rvt l=20n nfin=2
Ntp stb stb_in vdd vdd pmos_rvt l=20n nfin=2
Ntn stb stb_in 0 0 nmos_rvt l=20n nfin=2

* loads: the ring's injection switch, and the logic's inputs with their wires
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

Xsampler p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 vsampler 0 sampler

.control
* null: bisect toff over 32 ps about +8 ps, where the calibrated nulls sit, each point with the first injection
* 5 ps to the other side of +8 ps. A first injection 13 ps away moved the null by about 2 ps (tt), so it stays near.
set lo = -8e-12
set hi = 24e-12
repeat 9
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam toff = $midv
  if mid > 8e-12
    alterparam preset = 3e-12
  else
    alterparam preset = 13e-12
  end
  reset
  tran 0.5p $&tfinish
  meas tran inj_rise when v(inj)=$&vhalf rise=2
  meas tran inj_fall when v(inj)=$&vhalf fall=2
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
  echo "step toff $midv shift $&shift decision $&decision"
end
if $lo = -8e-12
  echo "Error: the null lies below the bisection range"
end
if $hi = 24e-12
  echo "Error: the null lies above the bisection range"
end
let nullpoint = ($lo_shift + $hi_shift)/2
let null_ps = 1e12*nullpoint
echo "null_ps = $&null_ps"

* ring slope at the crossing, and the input offset it makes of the null
let before = cross - 2e-12
let after = cross + 2e-12
meas tran split_before find split at=$&before
meas tran split_after find split at=$&after
let slope_mv_ps = 1e-9*(split_after - split_before)/4e-12
let offset_mv = slope_mv_ps*null_ps
echo "slope_mv_ps = $&slope_mv_ps"
echo "offset_mv = $&offset_mv"

* decision time for a ring 1 ps late, after an early decision
let late = ($lo + $hi)/2 + 1e-12
alterparam toff = $&late
alterparam preset = -5e-12
reset
tran 0.5p $&tfinish
meas tran strobe_rise when v(stb)=$&vhalf rise=2
meas tran dec_fall when v(dec)=$&vhalf fall=1 td=$&tsearch
let decision_ps = 1e12*(dec_fall - strobe_rise)
echo "decision_ps = $&decision_ps"

* polarity and power with p0 rising at the centre
alterparam toff = 0
alterparam preset = 0
reset
tran 0.5p $&tfinish
meas tran pol_rising find v(pol) at=$&tread
meas tran supply avg i(vsampler) from=$&tstart to=$&tend
let pol_rising = pol_rising gt vhalf
let power_uw = -1e6*supply*vsupply
echo "pol_rising = $&pol_rising"
echo "power_uw = $&power_uw"

* polarity with p0 falling at the centre, after a rising one
alterparam toff = $&halfperiod
reset
tran 0.5p $&tfinish
meas tran pol_falling find v(pol) at=$&tread
let pol_falling = pol_falling gt vhalf
echo "pol_falling = $&pol_falling"

* calibration reach: with the inputs tied, code 0 must read early and code 63 late
alterparam toff = 0
alterparam cal = 1
alterparam otrim = 0
reset
tran 0.5p $&tfinish
meas tran cal_low find v(dec) at=$&tread
let cal_low = cal_low gt vhalf
echo "cal_low = $&cal_low"
alterparam otrim = 63
reset
tran 0.5p $&tfinish
meas tran cal_high find v(dec) at=$&tread
let cal_high = cal_high gt vhalf
echo "cal_high = $&cal_high"
.endc
.end
