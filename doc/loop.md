# The closed loop

The loop bench (`benches/loop.py`, bench `loop` of `signoff/sourcelock.toml`) judges the tile at one corner and
one reference frequency in two runs, because the whole transistor deck takes far too long to settle by itself.
The settling run is the tile's real-number model (`model/sv/`, driven by `model/tile_model.py`) around the loop's
own logic from `rtl/`, fitted to transistor measurements made by the same bench at that corner. The transistor
window then runs ten reference cycles of the whole transistor tile, started from the state the model settled
at. The bench shares no result with any other bench.

## Steps

1. Presets. The free-running ring with every load it has in the assembly (injection off) is measured at a few
   band and code points: a binary search of the band at mid-code, both DAC ends of the two candidate bands, then
   two codes 16 apart, eight periods each. The band nearer mid-code is taken, and the two codes give the line of
   frequency against code that the model's DAC uses.
2. Mismatch. 32 fixed seeds of 10 mV sigma (one draw a transistor, `benches/mismatch.py`) on the I path (rx,
   xor2 and pulsegen of I) give each seed's rise/fall skew of the injection instants, and 32 seeds on the sampler
   are calibrated as the logic does at start-up and give each seed's null at its found trim code
   (`benches/sampler_offset.py`, doc/sampler.md). The worst I-path seed is the one of largest skew, the worst
   sampler seed the one farthest from the seeds' mean null. The worst I-path seed's skew is measured again at trim
   codes 0, 32, 96 and 127 in one deck of four copies, because the trim is steeper at its ends than near mid-code.
3. Settling on the model. The model starts 10 LSB high with the trim at mid-code and goes through reset, the
   polarity search, acquisition (1/4 LSB a decision for 48 cycles), the tracking gear (1/32 LSB) and the skew
   servo, for twice the cycles the servo needs to cancel the worst I-path seed plus 2 ps of upstream skew of the
   worse sign (at least 4,000). Its fit is the band line, the worst I-path seed's skew against the trim, the sampler's
   null (the tile's nominal null plus the worst seed's deviation from the seeds' mean) and the correction per
   injection (beta). The last two are fixed estimates from the tt transistor window (see below) until the model
   bench measures them at each corner.
4. The transistor window. The assembly with the worst I-path and sampler seeds, the logic restored in its
   injecting state (`rtl/cosim/loop_cosim.sv`, preset `restore`) at the settled trim and the settled level plus
   5 LSB, in the acquisition gear at one LSB a decision. The logic's outputs are low at the operating point, so
   bias and DAC come up for 4 ns while the ring starts from its held levels. A short run with injection off finds
   the first pulse centre and the ring's crossings, and the references are then moved so the first injection
   meets p0's rising crossing at the model's settled offset. The window is the ten reference cycles that follow.
   The sampler runs at its seed's calibrated trim code, and the forwarded clocks are released (park low).
5. The phase step. After the window both references move 10 ps late, from the injection on I falling in the
   eleventh cycle, and the run goes on for two more cycles. The ring's offset at each injection, less a line
   through the injections before the step with its own level for rising and falling injections (the code is
   still walking in the acquisition gear), gives its response as a share of the step. The model runs again with
   the same step half way through its settling run, and step_err_pct is the largest difference of the two
   responses over the second to fourth injections after the step. The first moved injection is left out: in the
   transistors the ring's crossing falls inside that injection's own pulse and holds part of its correction,
   where the model reads the ring before it.
   References come through 50 ohm with 20 ps edges, each phase output drives 10 fF and the forwarded clocks drive
   the bond model and the next tile's receiver input.

## Figures

| figure | definition |
|---|---|
| locked | the model settled (its last 256 cycles injecting in the tracking gear with 16 ring cycles each, pol right, the mean offset moved at most 1 ps from the 256 before, both signs among the rising and among the falling decisions, the trim still and off its rails), and in the transistor window every reference cycle holds exactly 16 rising crossings of ck0 (p0 buffered; p0 itself can cross twice while the short holds it at mid-supply), pol reads right at every injection, the decisions of the rising injections and those of the falling ones each hold both signs, and the corrections have the right sign (after the first cycle the ring's offset falls as the code rises, and every cycle whose two decisions agree is followed two edges later by a code step the way they ask) |
| phase_err_ps | the mean offset of p0's rising crossing from the inj pulse centre over the window's last six cycles, less the worst sampler seed's deviation from the seeds' mean null, plus the sampler's 3-sigma |
| spur_inj_dbc, spur_half_dbc | the larger sideband of ck0 at f_out ± 2 f_ref and at f_out ± f_ref, from an FFT over exactly the last six reference periods |
| power_mw | mean supply power of the tile over the last six cycles, the next tile's receiver excluded |
| sampler_offset_ps | 3-sigma of the 32 calibrated sampler nulls |
| step_err_pct | the largest difference of the model's and the transistors' responses to the 10 ps reference step, in % of the step |

The window reads the decisions as the logic does: the injection on I rising at ck_ref's falling edge, the one on
I falling at the next rising edge.

## Estimates the model takes from the transistor window

At tt, 4.8 GHz, the first transistor window (schematic, a development run of the loop bench with 8 seeds,
beta 0.45 in the model) walked the code 16 LSB down from
its start, where the model had said 5. Over the walk the ring's offset rose 0.55 ps an LSB, against 0.60/beta ps
an LSB for 8 injections of 0.0363 % each, so the transistor ring corrects about all of its error in one
injection (beta near 1, where the locking range alone suggested 0.45). The decisions turned near +5.7 ps with the
worst seed 3.2 ps late of the seeds' mean, so the sampler's nominal null in the tile sits about 2.5 ps late. With
beta 1 and that null the next window walked about 9 LSB. Both figures are schematic estimates at tt only.

## Run F

Run F is the loop bench at tt on commit 3430b66 (the calibrated sampler, before the smaller capacitor steps and
the park gate), both references, 32 seeds, schematic, run by `benches/ngrun ... --command` on an export of that
commit. At 300 MHz it locked: phase_err_ps 3.30, spur_inj_dbc -28.62, spur_half_dbc -37.21, power_mw 0.8485,
step_err_pct 8.78, sampler 3-sigma 1.78 ps. At 200 MHz it did not lock (doc/failures.md): phase_err_ps 9.49,
spur_inj_dbc -28.17, spur_half_dbc -38.39, step_err_pct 8.90. The points took 1764 and 2011 CPU-seconds, of which
the whole deck with the phase step took 611 and 801 and the 32 calibrated sampler seeds about 470.

## Run cost

CPU of every bench point in run G (the fresh-clone CI run of commit 7def635, all points sharing 8 cores),
generated by `doc/cpu_table.py build/signoff/sourcelock/spec` from the lines each bench prints:

| bench | point | CPU-minutes |
|---|---|---|
| loop | ff_cold, 200 MHz | 73.6 |
| loop | ff_cold, 300 MHz | 58.5 |
| loop | ss_hot, 200 MHz | 41.5 |
| loop | ss_hot, 300 MHz | 39.3 |
| loop | tt, 200 MHz | 41.1 |
| loop | tt, 300 MHz | 36.1 |
| model | ff_cold, 200 MHz | 5.5 |
| model | ff_cold, 300 MHz | 4.8 |
| model | ss_hot, 200 MHz | 5.5 |
| model | ss_hot, 300 MHz | 4.2 |
| model | tt, 200 MHz | 5.8 |
| model | tt, 300 MHz | 4.0 |
| ring | ff_cold | 6.5 |
| ring | ss_hot | 8.7 |
| ring | tt | 6.8 |
| codes | ff_cold | not printed (the run stopped) |
| codes | ss_hot | 7.3 |
| codes | tt | 7.0 |
| logic | tt | 1.7 |

The run D table below is the earlier design's, kept for comparison.

### Run D


The whole deck holds 867 devices (859 in the assembly and the two receiver inputs of the next tile). CPU of each
loop point in seconds, from the whole `signoff run signoff/sourcelock.toml` made before this commit's CI (run D
of the README), with all nine bench points sharing 8 cores. A part that was repeated counts its last run; the
runs that stopped are in the third line.

| part | tt 300 MHz | tt 200 MHz | ss_hot 300 MHz | ss_hot 200 MHz | ff_cold 300 MHz | ff_cold 200 MHz |
|---|---|---|---|---|---|---|
| presets, 11 to 13 free-running runs | 246 | 217 | 332 | 304 | 187 | 236 |
| I-path seeds (four decks of eight) and the trim curve | 305 | 232 | 226 | 233 | 447 | 394 |
| sampler seeds (32), the model (a few seconds) and runs that stopped and were repeated | 215 | 222 | 211 | 193 | 526 | 376 |
| start run, 4.4 ns | 51 | 124 | 49 | 43 | 141 | 144 |
| transistor window, ten reference cycles | 481 | 670 | 498 | 642 | 933 | 1399 |
| whole point | 1298 | 1464 | 1316 | 1415 | 2233 | 2549 |

Every point is over the 20-minute aim. At ff_cold the I-path decks stop on "Timestep too small" at 2 ps steps
(in rx's input stage) and the whole deck at 3 ps, and each runs again at 1 ps, which costs the most. At tt
200 MHz the start run stopped once at 6 ps steps; it now takes the window's step. The ring bench took 243, 362
and 247 CPU-seconds at tt, ss_hot and ff_cold in the same run.

## Behavioural loop

`make loop-behavioural` closes the loop on the SPICE twins of model/spice with the co-simulated logic, at tt
(model, not transistors). Presets start the code about 10 LSB high, settle_cycles 1, acquisition 0.25 LSB a
decision for 48 cycles, then tracking.

| case | injection on | phase at injection on | phase error, last 8 cycles | ring cycles a reference cycle |
|---|---|---|---|---|
| 300 MHz, start 0 | 37.2 ns | +18.5 ps | 0.38 ps | 16 |
| 300 MHz, start 150 ps | 30.7 ns | +24.0 ps | 0.44 ps | 16 |
| 200 MHz, start 0 | 40.5 ns | +19.0 ps | 0.63 ps | 16 |
| 200 MHz, start 150 ps | 60.7 ns | +25.5 ps | 0.56 ps | 16 |

Every case locks with p0 rising at the pulse, after one polarity search each. The 300 MHz case from 0 was run
again with the ring twin's pull at 0.386 and the current logic, before the bridge edges went to 20 ps; the other three rows are from
the earlier twins and have not been repeated.

## Block-by-block swap

`make loop-swap` runs the loop bench with blocks taken from their twins, from all twins down to none. It has not
been run since the loop bench became the settling run and the transistor window, so no result is recorded.
