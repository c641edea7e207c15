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
loop's own logic, fitted to transistor runs that the same bench makes at that corner: search, polarity,
acquisition, tracking and the skew servo until they settle. The transistor window then runs ten reference cycles
of the whole transistor tile with its worst mismatch seeds, started from the settled trim and 5 LSB off the
settled code, and must show 16 ring cycles in every reference cycle, decisions of both signs among the rising
and among the falling injections, and corrections of the right sign. doc/loop.md has the details.

## Results

Every figure is from transistor-level schematic runs on the ASAP7 models; the loop rows also rest on the model's
settling run at the same point. Run D is the whole `signoff run signoff/sourcelock.toml` on this machine before
this commit's CI, with the loop bench's start run at up to 6 ps steps. The table below was generated from its
bench folders by `doc/results_table.py build/signoff/sourcelock/spec`, and shows each figure as the bench
printed it. Signoff voided the ff_cold loop points and tt 200 MHz in run D, because ngspice stopped on
"Timestep too small" in a run that the bench then repeated at finer steps. Run E is `signoff sim signoff/sourcelock.toml loop
--corner tt` after the start run took the window's own step: both tt points gave the figures of run D to the last
digit, with no repeated run, so row lock_tt is met at 200 and 300 MHz.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| range_low (GHz) | ≤ 3.2 | 1.8524 | 2.0526 | 1.9926 |
| range_high (GHz) | ≥ 4.8 | 9.2398 | 6.8499 | 11.5029 |
| band_overlap (%) | ≥ 10 | 73.78 | -33.01 | 51.76 |
| lock_tt, 200 MHz | ≥ 1 | 1 |  |  |
| lock_tt, 300 MHz | ≥ 1 | 1 |  |  |
| lock, 200 MHz | ≥ 1 | 1 | 1 | 0 |
| lock, 300 MHz | ≥ 1 | 1 | 0 | 1 |
| phase_error, 200 MHz (ps) | ≤ 15 | 13.732 | 11.6 | 12.579 |
| phase_error, 300 MHz (ps) | ≤ 15 | 8.363 | 37.585 | 8.704 |
| spur_inj, 200 MHz (dBc) | ≤ -35 | -36.59 | -32.98 | -32.46 |
| spur_inj, 300 MHz (dBc) | ≤ -35 | -28.47 | -23.05 | -34.78 |
| spur_half, 200 MHz (dBc) | ≤ -35 | -38.55 | -45.97 | -39.59 |
| spur_half, 300 MHz (dBc) | ≤ -35 | -43.43 | -19.75 | -41.3 |
| power, 300 MHz (mW) | ≤ 8 | 0.8596 |  |  |
| step_agree, 200 MHz (%) | ≤ 20 | not printed | not printed | not printed |
| step_agree, 300 MHz (%) | ≤ 20 | not printed | not printed | not printed |
| sampler_offset, 200 MHz (ps) | reported | 5.883 | 8.26 | 5.778 |
| sampler_offset, 300 MHz (ps) | reported | 5.385 | 10.831 | 3.906 |

The skew bench, the model bench's lock time and the logic's flow are not built yet. signoff/pending lists every
open item with its reason, and doc/design_review.rst the review findings with their tests. The logic is described
in doc/logic.md, the model bench and noise budget in doc/model.md, the codes bench in doc/codes.md and the
sampler's offset calibration in doc/sampler.md.

## Commands

    make          # signoff run signoff/sourcelock.toml, the whole sign-off
    make test     # the unit tests, then signoff whole (what CI runs)

Blocks have their own benches at the typical corner (`make ring-tt`, `make sampler-tt`, `make div16-tt`,
`make rx-tt` and so on, listed in `benches/*.mk`), and `benches/ngrun DECK --corner tt` runs any deck. Outside
sign-off, `make logic-bench` runs the logic's scenarios, `make model-tt300` one point of the model bench,
`make codes-tt` the codes bench, `make il-range-tt` the locking range and `make crossings` each block's shortest
bench at the crossings of the corners (doc/crossings.md).

## What it needs

- `signoff` on PATH. It is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means everything that failed is on the open list, signoff/pending, which CI prints.
- ngspice 45 with its OSDI loader and the Icarus bridge (`ivlng.so`), Icarus Verilog 13, Verilator for lint.
- The ASAP7 kit under `$PDK_ROOT/asap7`.
- Python 3 with NumPy and pytest (`.ci/run` installs them), and matplotlib for `make plot-tuning` only.

CI runs `make test`. The ring bench runs at three corners and the loop bench at six points (three corners, two
references), side by side. `.ci/run` on a fresh clone of this work, with an empty HOME, passed in
41.5 and 43.3 minutes on 8 cores in two runs (SIGNOFF OPEN, lock_tt met at both references), over the 30-minute
aim; the ff_cold loop points (36 and 41 CPU-minutes) set it, and every loop point is over the 20-minute aim
(doc/loop.md).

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
