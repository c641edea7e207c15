# The closed loop

The loop bench (`benches/loop.py`, bench `loop` of `signoff/sourcelock.toml`) runs the whole tile on transistors
with the loop's logic co-simulated from `rtl/` through ngspice's d_cosim and Icarus. It works in four steps, all
at the corner and f_ref it is given, and shares no result with any other bench.

1. Presets. The free-running ring (ring, capbank, idac, bias, the eight output buffers and the sampler on its
   nodes, injection off) is measured at a few band and code points: a binary search of the band at mid-code, both
   DAC ends of the two candidate bands, then secant steps on adjacent codes. The band nearer mid-code is taken
   and the code is interpolated between two measured adjacent codes, so it sits within half an LSB of 16 f_ref.
2. Mismatch. 32 fixed seeds of 10 mV sigma (delvtrand on every device line, `benches/mismatch.py`) on the I path
   (rx, xor2 and pulsegen of I) give each seed's rise/fall skew of the injection instants, and 32 seeds on the
   sampler give each seed's null (`benches/sampler_offset.py`). The seeds of largest magnitude are the worst.
   The rx trim's gain is measured on the worst I-path seed.
3. The whole deck. The assembly with the worst I-path seed and the worst sampler seed, started from the preset
   band, code and fraction, with the rx trim preset to the code that cancels the worst seed's skew plus 2 ps of
   upstream rise/fall skew of the worse sign (the skew servo is far slower than the run). The logic brings up
   bias, ring and divider, searches the polarity with injection off, then injects with the acquisition gear for
   six cycles and tracks. References come through 50 ohm with 20 ps edges, each phase output drives 10 fF and
   the forwarded clocks drive the bond model and the next tile's receiver input. The run is 30 reference cycles.
4. Judgement, over the last eight reference cycles.

| figure | definition |
|---|---|
| locked | every reference cycle holds exactly 16 rising crossings of p0, the mean phase offset moved less than 1 ps from the four cycles before, and the sampler decisions read by the logic hold both signs (tracking dithers about its own null rather than still walking) |
| phase_err_ps | the mean offset of p0's rising crossing from the inj pulse centre, less the worst sampler seed's own null, plus the sampler's 3-sigma |
| spur_inj_dbc, spur_half_dbc | the larger sideband of ck0 at f_out ± 2 f_ref and at f_out ± f_ref, from an FFT over exactly eight reference periods |
| power_mw | mean supply power of the tile over the window, the next tile's receiver excluded |
| sampler_offset_ps | 3-sigma of the 32 sampler nulls |

`make loop-r4` starts the loop from phase errors of 0 and 150 ps (a reference delay applied before the first
polarity read), `make loop-swap` runs the block-by-block swap from behavioural twins to transistors, and
`make loop-behavioural` runs the loop on the twins alone (`benches/loop_behavioural.sp`).

## Run cost

The whole deck holds 867 devices (859 in the assembly and the two receiver inputs of the next tile). CPU per point
at tt, 300 MHz, from the first `signoff sim signoff/sourcelock.toml loop --corner tt` (earlier sampler), with the
step capped at 1/50 of the ring period:

| part | 300 MHz |
|---|---|
| presets, 13 free-running runs | 255 s |
| I-path seeds, one deck of 32 seeds | 401 s |
| sampler seeds | about 330 s |
| whole deck, 100 ns simulated | 789 s |

At 200 MHz the whole deck simulates 150 ns. Steps of 6.25 ps stopped on "Timestep too small" when the ring started
there, and steps of 4 ps stopped 89 ns into the 300 MHz run, so the step is now capped at 2 ps, about twice the
whole deck's CPU above; a whole run that trap still stops is repeated once with gear. The I-path seeds now run
as four decks of eight (62 s each at tt) and the sampler seeds take about 15 s each. The aim of 20 minutes a point
is missed: a point is expected to take 40 to 55 minutes, and the bench's limit is set to 90.

## Behavioural loop

`make loop-behavioural` closes the loop on the twins of model/spice with the co-simulated logic, at tt (model, not
transistors). Presets start the code about 10 LSB high, settle_cycles 1, acquisition 0.25 LSB a decision for 48
cycles, then tracking.

| case | injection on | phase at injection on | phase error, last 8 cycles | ring cycles a reference cycle |
|---|---|---|---|---|
| 300 MHz, start 0 | 37.2 ns | +18.5 ps | 0.19 ps | 16 |
| 300 MHz, start 150 ps | 30.7 ns | +24.0 ps | 0.44 ps | 16 |
| 200 MHz, start 0 | 40.5 ns | +19.0 ps | 0.63 ps | 16 |
| 200 MHz, start 150 ps | 60.7 ns | +25.5 ps | 0.56 ps | 16 |

Every case locks with p0 rising at the pulse, after one polarity search each.

## Block-by-block swap

RESULTS_SWAP
