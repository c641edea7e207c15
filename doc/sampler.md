# Sampler

The sampler tells the tracking loop on which side of zero correction the ring sits. A gm pair gated by inj
integrates p0 − p4 over the injection pulse onto two capacitors, and a StrongARM compares them at stb, so dec is
the sign of the injection's own correction. A second StrongARM reads p2 − p6 at smp for the polarity. Threshold
mismatch moves the decision's null by several ps, far more than the f_inj spur allows, so the logic calibrates
the offset once at start-up and holds the code in otrim.

## Ports

| port | dir | what |
|---|---|---|
| p0, p4 | in | the injected ring pair, integrated while inj is high |
| p2, p6 | in | the quadrature pair, read at smp for the polarity |
| inj, smp, stb | in | from the pulse generator: integrate, read the polarity, decide |
| dec | out | 1 when p0 integrated more than p4 (ring early), held from stb to the next stb |
| pol | out | 1 when p2 is below p6 at smp (p0 rising at the pulse), held from smp to the next smp |
| cal | in | high ties both gm inputs to p0, so that dec shows the offset alone |
| o0 … o5 | in | otrim, the offset trim; 0 gives the most positive offset and 63 the most negative |
| vdd, vss | supply | |

## Offset trim

Each otrim bit steps a capacitor onto an integrator when the integration starts and steps it back once the
decision is made. The bit's capacitor on int_b steps when the bit is 1 and its twin on int_a when it is 0, so a
higher code pulls int_b down against int_a and lowers the offset. The bottom plates are driven by NANDs of the
bit and a window signal, high while inj or stb is high. Every capacitor stays on its integrator and every bottom
plate swings rail to rail, so each bit's weight is its capacitor alone, 30 aF for o0 up to 0.96 fF for o5. The
weights are binary and the trim is monotonic whatever the wire load on the bit nets.

The trim adds a fixed charge, so in volts it is the same at every corner, as the comparator's threshold offset
is. In time both scale with the integrators' gain in mV per ps, which is lowest at ss_hot and highest at
ff_cold. The table gives the trim's reach as the nominal null at the two end codes (sampler bench, ideal ring
phases at 4.8 GHz, transistors).

| corner | null at otrim 0 (ps) | null at otrim 63 (ps) | span (ps) | mean step (ps) |
|---|---|---|---|---|
| tt | +14.67 | −10.40 | 25.07 | 0.40 |
| ss_hot | +26.80 | −33.79 | 60.59 | 0.96 |
| ff_cold | +8.00 | −4.53 | 12.53 | 0.20 |

At tt the carries into o4, o5 and the upper o4 each lower the null by 0.38 ps, so the trim is monotonic there.
At ss_hot the upper half of the codes steps 1.13 ps a code on average, over the 1 ps we aimed for, while the
lower half steps 0.79 ps. The seeds' codes put 4-sigma of the untrimmed offset near 9.7 ps at tt, 22.6 ps at
ss_hot and 6.2 ps at ff_cold (the codes' spread times the mean step), against reaches of about ±12.5, ±25 and
±6.3 ps. A smaller capacitor would bring ss_hot under 1 ps but leave ff_cold short of 4-sigma, so the unit stays
at 30 aF until the trim's corner spread is narrowed.

## Calibration

After the band search, with the ring running at the code found and locked by the injection, the logic raises cal
and runs a SAR over otrim from the MSB. cal also turns the injection on, because the same inj pulse that shorts
p0 to p4 gates the sampler, so a locked ring is the only way the gm gates see the ring's own level at the pulse as
they do in the loop. The logic waits 16 reference cycles for the ring to lock, then sets each bit in turn, holds
it a cycle, takes a majority of the next four decisions, and keeps the bit when dec reads 1, the offset still
positive. The SAR ends on the last code whose offset reads positive, so the offset left in cal mode lies between
zero and one step. cal then falls and otrim holds. Before this, the logic calibrated with the ring stopped, where
p0 sits near 0.1 V and the gm pair is off, and the SAR nulled the comparator alone (finding M1 of the review).

With cal high both sides take p0 through transmission gates ahead of the track switches, so the track switches
and the gm pair stay in the path. Side a carries a second, cal-gated copy of its gate, and p4 two off dummies,
so in normal operation both sides and both ring nodes see the same devices.

## Why not chopping

We could have swapped the gm inputs and inverted dec on alternate reference cycles. For a linear detector that
averages the offset away, but our decision is a bang-bang sign. With an offset v and a ring error e smaller than
v, the straight cycles read the sign of e + v and the swapped cycles the sign of e − v, so the two disagree and
their mean is zero. Every error inside ±v then gets no correction at all, and the loop wanders in a dead zone as
wide as the offset. Only noise larger than the offset would turn the two signs back into an average that grows
with e, and the sampler's noise is far below its offset. A start-up calibration removes the offset itself and
keeps the detector's full gain around zero.

## Residual offset

`benches/sampler_offset.py` emulates the calibration for each of the 32 mismatch seeds. Each trial runs one code
with cal high, p0 crossing mid-rail at the pulse centre as in the locked ring, and a copy of the ring's short
between p0 and p4 (its always-on segment and the first segment the comparators on ictl add), and reads one
decision, as the SAR reads one a bit. The runs are noiseless and each starts from the operating point, so every
decision of a bit's majority would be the same. The trials are placed by their comparator's resolve time, as the
null's bisection places its runs, until a code reads early and the next one late. Since the trim is monotonic the
SAR ends on that code, and it takes about three trials a seed where the SAR took six. The seed's null is then searched with the found code and cal low, on the grid of
`benches/sampler_null.sp`'s bisection. The residual's 3-sigma is the 3-sigma of these nulls, in time at the
bench's ring slope.

| corner | nominal null (ps) | residual 3σ (ps) | worst seed, from the mean (ps) | otrim found | CPU (min) |
|---|---|---|---|---|---|
| tt | 1.98 | 1.78 | seed 5, −1.39 | 16 to 43 | 10.5 |
| ss_hot | 1.98 | 2.66 | seed 16, +1.59 | 17 to 41 | 10.5 |
| ff_cold | 2.04 | 1.16 | seed 5, −0.96 | 13 to 47 | 10.8 |

The table is from `benches/sampler_offset.py --seeds 1-32` on commit e14de11 at 4.8 GHz (schematic), each corner
run once on a machine loaded with other benches. Before the calibration the same seeds' nulls spread 5.4 ps at tt
and 10.8 ps at ss_hot (3-sigma). The CPU was over the 8 minutes we aim for, and the SAR's six transients a seed were
most of it (doc/failures.md has a try at running the seeds as copies in one deck).

With the chip's new condition (the short in the calibration runs, the short's single transmission gate of the
switch before the segmented one, commit 8e3445d, `make sampler-offset-CORNER`, 32 seeds, 4.8 GHz, schematic) the
residual 3σ read 1.72 ps at tt (10 codes of 32 moved by one step), 2.59 ps at ss_hot and 1.42 ps at ff_cold (24
codes moved, by up to four), against 1.78, 2.66 and 1.16 ps without the short, in about the same CPU. Three tt
seeds calibrated with p0 held at 0.09 V, the old chip condition, found codes one step above the new ones.

The residual follows the seed's raw offset. Cal mode drives both gm gates with the same rising p0, where normal
operation drives them in opposite directions, so a threshold offset in the gm pair or the track switches weighs
differently in the two modes, and the calibration removes only part of it. At tt a line through the residual
against the found code has a slope of −0.065 ps a code, about a sixth of the trim's step, and the scatter about
that line alone is 1.40 ps at 3-sigma. At ss_hot the line explains little (slope −0.037 ps a code) and the
scatter is 2.59 ps. The 1.5 ps limit of the sampler's residual is met only at ff_cold.

## Block bench

`benches/sampler.sp` (make sampler-CORNER) bisects the null over −8 to +24 ps of ring delay, each point after a
first injection 5 ps to the other side of +8 ps, then measures the decision time for a ring 1 ps late, the
polarity both ways, the power, and the calibration's reach: with cal high, code 0 must read early and code 63
late.

| corner | null (ps) | pol rising / falling | power (µW) | cal at 0 / 63 | decision time (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | +2.40 | 1 / 0 | 7.04 | 1 / 0 | 74.6 | 215 |
| ss_cold | +0.76 | 1 / 0 | 5.02 | 1 / 0 | not found | 210 |
| ff_hot | +0.54 | 1 / 0 | 7.63 | 1 / 0 | not found | 197 |

The crossings ran on an earlier form of the bench whose first injection sat 13 ps from +8 ps. There the
previous injection's phase moved the null by about 2 ps (tt: +0.91 against +2.40 ps) and the decision-time run
found no fall of dec, at tt as at the crossings. The crossings have not been run on the final bench. The
sampler of the last commit measured 68.7 ps and 3.48 µW at tt; the trim's window gates add most of the power.

## Null in the tile

The loop bench's balance run (doc/loop.md) reads the worst seed's decisions in the tile's own conditions, with the
ring's short and the pulse generator's own pulses, against the ring's phase before each injection. In the 32-seed
runs the decisions balanced 4.1 ps of ring phase early of zero correction at tt, 4.8 GHz, 18.2 ps at tt, 3.2 GHz
and 7.2 ps at ss_hot, 3.2 GHz. With the worst seed's deviation from the seeds' mean on this bench taken out, the
nominal null sits 2.7, 19.4 and 5.5 ps early. A development run with other worst seeds at tt, 3.2 GHz put it 54 ps
early. The short holds p0 and p4 together for most of the pulse, so the integrators may gain far fewer mV per ps in
the tile than with ideal phases, which would turn the same offset in volts into a much larger one in time. We have
not measured the sampler's gain in the tile.

## Open

- The residual's 3-sigma misses 1.5 ps, for the reason above.
- The co-simulated transistor run of the chip's calibration (`make sampler-cal-cosim`, seed 1 at tt, the tile's
  core and reference path with the whole logic through d_cosim) is built but did not finish in 2.3 CPU-hours, so
  the chip's code has not been set against the bench's 29.
- The bench's copy of the short leaves out the two segments that follow ictl, and `benches/sampler_null.sp`'s own
  calibration block has no short.
- In the tile the decisions balance 2 to 54 ps of ring phase early of zero correction (above), against the
  architecture's 0.7 ps.
- The crossings on the final block bench.
- At ss_hot the upper codes step more than 1 ps.
