sourcelock closed loop on the behavioural twins, with the co-simulated loop logic
.include header.spice
.include $ROOT/model/spice/rx.sp
.include $ROOT/model/spice/xor2.sp
.include $ROOT/model/spice/pulsegen.sp
.include $ROOT/model/spice/ring.sp
.include $ROOT/model/spice/capbank.sp
.include $ROOT/model/spice/idac.sp
.include $ROOT/model/spice/bias.sp
.include $ROOT/model/spice/sampler.sp
.include $ROOT/model/spice/div16.sp
.include $ROOT/model/spice/outbuf.sp
.include $ROOT/model/spice/fwdrv.sp
.include $ROOT/analog/sourcelock.sp
.include $ROOT/benches/cosim.inc

* fref and tphase come from the command line (benches/ngrun --param)
.param tref={1/fref} tend={120/fref} tstart=0.5n tjump={tstart + 5.375/fref}
.csparam fref={fref}
.csparam tphase={tphase}
.csparam tend={tend}
.csparam tjump={tjump}
.csparam half={vdd/2}
.option method=trap

Vdd vdd 0 {vdd}
Vrst rst_n 0 PWL(0 0 1n 0 1.02n {vdd})

* References through 50 ohm with 20 ps edges, Q a quarter period late. Both jump tphase late at tjump,
* while the ring runs free and before the logic reads the polarity, so the ring meets the first
* injection that much early.
Bref_i src_i 0 V = {vdd}*(min(max(((time - tstart - tphase*u(time - tjump))*fref
+ - floor((time - tstart - tphase*u(time - tjump))*fref))/(20p*fref), 0), 1)
+ - min(max(((time - tstart - tphase*u(time - tjump))*fref
+ - floor((time - tstart - tphase*u(time - tjump))*fref) - 0.5)/(20p*fref), 0), 1))
Bref_q src_q 0 V = {vdd}*(min(max(((time - tstart - tref/4 - tphase*u(time - tjump))*fref
+ - floor((time - tstart - tref/4 - tphase*u(time - tjump))*fref))/(20p*fref), 0), 1)
+ - min(max(((time - tstart - tref/4 - tphase*u(time - tjump))*fref
+ - floor((time - tstart - tref/4 - tphase*u(time - tjump))*fref) - 0.5)/(20p*fref), 0), 1))
Rsrc_i src_i ref_i 50
Rsrc_q src_q ref_q 50

Xtile ref_i ref_q ck0 ck90 ck180 ck270 fwd_i fwd_q ck_ref dec pol
+ band0 band1 band2 band3 band4 code0 code1 code2 code3 code4 code5 code6 code7 code8 gain0 gain1
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 inj_en ring_en bias_en div_rst_n
+ st0 st1 st2 st3 st4 st5 st6 st7 vdd 0 sourcelock

* phase outputs
Cck0 ck0 0 10f
Cck90 ck90 0 10f
Cck180 ck180 0 10f
Cck270 ck270 0 10f

* bond pi model into the next tile's receivers at mid trim
Cbond_i fwd_i 0 100f
Lbond_i fwd_i bond_i 1n
Rbond_i bond_i far_i 0.5
Cfar_i far_i 0 100f
Xnext_i far_i next_i 0 0 0 0 0 0 vdd vdd 0 rx
Cbond_q fwd_q 0 100f
Lbond_q fwd_q bond_q 1n
Rbond_q bond_q far_q 0.5
Cfar_q far_q 0 100f
Xnext_q far_q next_q 0 0 0 0 0 0 vdd vdd 0 rx

* The twins hold no devices, so a 2 ps step will do. Trapezoidal steps slow the ring twin by
* (2·pi·fout·step)^2/12, about 1.2 LSB at 4.8 GHz, which the loop takes up.
.tran 1p {tend} 0 2p

.control
save ck_ref inj_en pol dec xtile.p0 xtile.smp code0 code1 code2 code3 code4 code5 code6 code7 code8
run
linearize
let tout = 1/(16*fref)
let tref = 1/fref
let n = length(time)
let t = time[1,n-1]

* rising edges on the 1 ps grid
let p0 = v(xtile.p0)
let smp = v(xtile.smp)
let inj = v(inj_en)
let cross = (p0[1,n-1] gt half) * (p0[0,n-2] le half)
let strobe = (smp[1,n-1] gt half) * (smp[0,n-2] le half)
let on = (inj[1,n-1] gt half) * (inj[0,n-2] le half)
let off = (inj[1,n-1] lt half) * (inj[0,n-2] ge half)

* The last 8 reference cycles start half a ring period before a strobe. Offsets are taken from a grid
* of half reference periods anchored on that strobe, wrapped to within half a ring period, so every
* crossing pairs with its own injection.
let from = tend - 8.6*tref
meas tran anchor when v(xtile.smp)=$&half rise=1 from=$&from
let last = (t ge anchor - tout/2) * (t lt anchor - tout/2 + 8*tref)
let grid = (t - anchor)/(tref/2)
let offset = (grid - floor(grid + 0.5))*(tref/2)
let near = abs(offset) lt tout/2

* ring cycles in each of the last 8 reference cycles, windows starting half a ring period before a strobe
let cycles_min = 1000
let cycles_max = 0
let k = 0
while k < 8
  let window = (t ge anchor - tout/2 + k*tref) * (t lt anchor - tout/2 + (k+1)*tref)
  let count = mean(cross*window)*length(window)
  if count < cycles_min
    let cycles_min = count
  end
  if count > cycles_max
    let cycles_max = count
  end
  let k = k + 1
end
let ring_cycles = mean(cross*last)*length(last)/8

* mean phase error over the last 8 reference cycles
let crossings = mean(cross*last*near)*length(last)
let strobes = mean(strobe*last)*length(last)
let phase_err_ps = 1e12*(mean(offset*cross*last*near)/mean(cross*last*near) - mean(offset*strobe*last)/mean(strobe*last))

* phase error just after the reference jump, and where injection starts (after any slips)
let from1 = tjump + tref
meas tran anchor1 when v(xtile.smp)=$&half rise=1 from=$&from1
let after = (t ge anchor1 - tout/2) * (t lt anchor1 - tout/2 + tref)
let grid1 = (t - anchor1)/(tref/2)
let offset1 = (grid1 - floor(grid1 + 0.5))*(tref/2)
let near1 = abs(offset1) lt tout/2
let jump_err_ps = 1e12*(mean(offset1*cross*after*near1)/mean(cross*after*near1)
+ - mean(offset1*strobe*after)/mean(strobe*after))
meas tran inj_on when v(inj_en)=$&half rise=1
let from0 = inj_on - tref
meas tran anchor0 when v(xtile.smp)=$&half rise=1 from=$&from0
let before = (t ge anchor0 - tout/2) * (t lt anchor0 - tout/2 + tref)
let grid0 = (t - anchor0)/(tref/2)
let offset0 = (grid0 - floor(grid0 + 0.5))*(tref/2)
let near0 = abs(offset0) lt tout/2
let start_err_ps = 1e12*(mean(offset0*cross*before*near0)/mean(cross*before*near0)
+ - mean(offset0*strobe*before)/mean(strobe*before))

* decisions, polarity and code over the last window
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8))/(2*half)
let code_mean = mean(code[1,n-1]*last)/mean(last)
let pol_mean = mean(v(pol)[1,n-1]*last)/mean(last)/(2*half)
let early_share = mean(v(dec)[1,n-1]*last)/mean(last)/(2*half)
let injection_starts = mean(on)*length(on)
let injection_stops = mean(off)*length(off)
let slipping = code gt code_mean + 20
let slips = mean((slipping[1,n-1] gt 0.5)*(slipping[0,n-2] lt 0.5))*(n-1)

print ring_cycles cycles_min cycles_max crossings strobes phase_err_ps jump_err_ps start_err_ps
print code_mean pol_mean early_share slips injection_starts injection_stops inj_on
.endc
.end
