# sourcelock

sourcelock is the clock multiplier in each tile of a scalable phased-array transmitter. It makes a 3.2 to 4.8 GHz
quadrature clock for the tile's element DACs and phase rotators, injection-locked to the 200 to 300 MHz I/Q
reference that the neighbouring tile forwards over a wire bond, so every tile stays phase coherent with the
others. It is built on the ASAP7 predictive kit at 0.7 V ±5 % from −40 to 125 °C, as hand-written SPICE
blocks around SystemVerilog logic. It is a pre-layout design on predictive models.

An XOR of the received I and Q doubles the reference (the CMOS counterpart of cos² − sin² = cos 2ωt). On every
rising edge of the XOR output a pulse generator shorts one pair of a four-stage pseudo-differential ring, which
runs at exactly eight times the doubled reference. A ring's free-running frequency spreads over corners far
beyond its locking range, so a tracking loop keeps it centred: a sampler integrates the shorted pair's
difference over each pulse, which is the sign of the injection's own correction, and the logic integrates
those decisions onto the ring's current DAC. A polarity comparator makes sure the ring locks with p0 rising at
the pulse, and a slow servo trims the receiver's rise/fall skew so the two injections of a reference cycle
match.

```
ref_i ─50Ω─▶[rx + trim]─┬─ ck_ref ─────────────────────────────────────────────┐
ref_q ─50Ω─▶[rx]────────┴─▶[xor2]─x─▶[pulsegen]─inj─▶[ring 4 stages, p0..p7]─┬─▶[outbuf ×4]─▶ ck0 ck90 ck180 ck270
                                      ictl, band ─┘  smp,stb ─▶[sampler]◀─ p0/p4 p2/p6
                                                               │ dec, pol       └─▶[div16]─▶[fwdrv ×2]─▶ fwd_i fwd_q
                                                               ▼
                                          [logic: polarity, tracking, ΣΔ, skew servo]
                                           │ band          │ code             │ trim (rx_i)
                                           ▼               ▼
                                       [capbank]   [idac]◀─[bias]
```

## How the loop is judged

The whole transistor tile takes far too long to settle by itself, so the loop bench judges it in two runs at each
corner and reference. The settling run is the tile's real-number SystemVerilog model (`model/sv/`) around the
loop's own logic, fitted to transistor runs that the same bench makes at that corner, its null and correction per injection from a balance run of the tile's core: search, polarity,
acquisition, tracking and the skew servo until they settle. The transistor window then runs ten reference cycles
of the whole transistor tile with its worst mismatch seeds, started from the settled trim and 5 LSB off the
settled code, and must show 16 ring cycles in every reference cycle, decisions of both signs among the rising
and among the falling injections, and corrections of the right sign. doc/loop.md has the details.

## Results

Every transistor figure is from schematic runs on the ASAP7 models; the loop rows also rest on the model's
settling run at the same point, and the model rows (jitter to lock_time) are the model bench's, fitted to
transistor runs at that corner. Run M is the `make test` of `.ci/run` on a fresh clone of commit 22a6037 with an
empty HOME, and the table below was generated from its bench folders by
`doc/results_table.py build/signoff/sourcelock/spec --commit 22a6037`, each figure as the bench printed it. The
injection switch is the segmented one of run L. Every point locks now that the window reads the DAC's sign from
the ring's free-running phase (doc/failures.md). The injection spur at five points and the phase error at two
follow from the sampler's null in the tile, 4 to 23 ps from zero correction (doc/loop.md, review-m6).

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range_low (GHz) | ≤ 3.2 | 1.8721 | 2.0904 | 1.99 |
| range_high (GHz) | ≥ 4.8 | 8.6608 | 6.4364 | 10.7697 |
| band_overlap (%) | ≥ 10 | 45.83 | 46.91 | 16.32 |
| lock_tt, 200 MHz | ≥ 1 | 1 |  |  |
| lock_tt, 300 MHz | ≥ 1 | 1 |  |  |
| lock, 200 MHz | ≥ 1 | 1 | 1 | 1 |
| lock, 300 MHz | ≥ 1 | 1 | 1 | 1 |
| phase_error, 200 MHz (ps) | ≤ 15 | 11.276 | 16.374 | 14.509 |
| phase_error, 300 MHz (ps) | ≤ 15 | 12.289 | 12.733 | 16.569 |
| spur_inj, 200 MHz (dBc) | ≤ -35 | -23.77 | -36.52 | -24.76 |
| spur_inj, 300 MHz (dBc) | ≤ -35 | -33.27 | -32.3 | -26.73 |
| spur_half, 200 MHz (dBc) | ≤ -35 | -34.46 | -50.6 | -49.91 |
| spur_half, 300 MHz (dBc) | ≤ -35 | -42.47 | -53.24 | -19.13 |
| power, 300 MHz (mW) | ≤ 8 | 1.0123 |  |  |
| step_agree, 200 MHz (%) | ≤ 20 | 80.28 | 47.18 | 32.33 |
| step_agree, 300 MHz (%) | ≤ 20 | 36.77 | 9.26 | 313.77 |
| sampler_offset, 200 MHz (ps) | reported | 1.892 | 2.467 | 1.793 |
| sampler_offset, 300 MHz (ps) | reported | 1.878 | 2.516 | 1.375 |
| phase_error_skew, 300 MHz (ps) | ≤ 15 | 11.742 |  |  |
| no_glitch | ≤ 0 | 0 | 0 | 0 |
| iq_order | ≤ 0 | 0 | 0 | 0 |
| jitter, 300 MHz (ps) | ≤ 4 | 12.5745 | 5.73463 | 14.4048 |
| jitter_stretch, 300 MHz (ps) | ≤ 3 | 12.5745 | 5.73463 | 14.4048 |
| track_bw, 200 MHz (MHz) | 0.5 to 2 | 0.034991 | 0.0623401 | 0.0315244 |
| track_bw, 300 MHz (MHz) | 0.5 to 2 | 0.0569584 | 0.102305 | 0.048194 |
| peaking, 200 MHz (dB) | ≤ 1 | 0 | 0 | 0 |
| peaking, 300 MHz (dB) | ≤ 1 | 0 | 0 | 0 |
| il_range, 200 MHz (%) | reported | 0.968731 | 0.909464 | 0.829116 |
| il_range, 300 MHz (%) | reported | 0.919623 | 0.886824 | 0.890091 |
| lock_time, 200 MHz (us) | ≤ 10 | 8.435 | 9.365 | 8.73 |
| lock_time, 300 MHz (us) | ≤ 10 | 5.623 | 6.077 | 5.563 |
| logic_bench | ≤ 0 | 0 |  |  |
| logic_reset | ≤ 0 | 0 |  |  |

Generated by `doc/results_table.py` from the bench folders of a run on commit 22a6037.

The logic's flow is not built yet. signoff/pending lists every
open item with its reason, and doc/design_review.rst the review findings with their tests. The logic is described
in doc/logic.md, the model bench and noise budget in doc/model.md, the codes bench in doc/codes.md and the
sampler's offset calibration in doc/sampler.md.

## Commands

    make          # signoff run signoff/sourcelock.toml, the whole sign-off
    make test     # the unit tests, then signoff whole (what CI runs)

Blocks have their own benches at the typical corner (`make ring-tt`, `make sampler-tt`, `make div16-tt`,
`make rx-tt` and so on, listed in `benches/*.mk`), and `benches/ngrun DECK --corner tt` runs any deck. Outside
sign-off, `make logic-bench` runs the logic's scenarios, `make model-tt300` one point of the model bench,
`make codes-tt` the codes bench, `make il-range-tt` the locking range, `make -j3 ring-sweep` the ring bench at
-40, 25 and 125 °C of each corner (doc/ring_sweep.md) and `make crossings` each block's shortest bench at the
crossings of the corners (doc/crossings.md).

## What it needs

- `signoff` on PATH. It is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means everything that failed is on the open list, signoff/pending, which CI prints.
- ngspice 45 with its OSDI loader and the Icarus bridge (`ivlng.so`), Icarus Verilog 13, Verilator for lint.
- The ASAP7 kit under `$PDK_ROOT/asap7`.
- Python 3 with NumPy and pytest (`.ci/run` installs them), and matplotlib for `make plot-tuning` only.

CI runs `make test`. The ring and codes benches run at three corners, the loop and model benches at six points
(three corners, two references), the skew bench at tt, 300 MHz and the logic bench once, side by side, and then
the three planted faults. Within a point, the loop bench runs its sampler seeds beside its I-path decks and the
codes bench its two decks at once. Run M took 75.2 minutes on 8 cores (signoff 74.9, of which the benches 56.7 and
the faults 18.2), over the 60-minute aim and under CI's 120-minute limit, and ended SIGNOFF OPEN. The benches end
with the ff_cold, 200 MHz loop point (56.1 CPU-minutes at 2 ps steps), and every loop point is over the 20-minute
aim (34.0 to 56.1 CPU-minutes, doc/loop.md). Both are on the open list (bench-time).

## Layout

| folder | holds |
|---|---|
| analog/ | one block a file, and `sourcelock.sp`, the assembly |
| rtl/ | the logic (top `sourcelock_logic`) and the loop's co-simulation wrapper |
| model/ | the noise budget and the model bench's arithmetic |
| model/sv/ | the tile's and the chip's real-number models around the logic, and the settling testbench |
| model/spice/ | behavioural SPICE twins of the blocks, same names and ports |
| benches/ | decks and bench scripts, make fragments |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | block ports, design review, failures |
| tests/ | unit tests of the measurements and the logic |
