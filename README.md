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
and among the falling injections, corrections of the right sign, and a correction per injection (beta, fitted
over the window's own injections) within ±30 % of the balance run's. The phase error is the mean phase of the
ring's free-running crossings, the phase the outputs carry, against the injection instants. doc/loop.md has the
details.

## Results

Every transistor figure is from schematic runs on the ASAP7 models; the loop rows also rest on the model's
settling run at the same point, and the model rows (jitter to lock_time) are the model bench's, fitted to
transistor runs at that corner. The corners are tt, ss_cold (ss, 0.665 V, −40 °C, R and C +20 %) and ff_hot (ff,
0.735 V, 125 °C, R and C −20 %), the ring's true extremes. Run P is the `make test` of `.ci/run` on a fresh clone
of commit 8f01e43 with an empty HOME and the shared documents beside it, and the table below was generated from
its bench folders by `doc/results_table.py build/signoff/sourcelock/spec --commit 8f01e43 --wires
build/signoff/wires/spec --wires-commit 7aef91a` (the last two for the 0.3 fF columns, from run Q), each figure as
the bench printed it. Every point locks, with the window's own beta within 14 % of the balance run's (0.710 to 0.999),
and spur_half is met at all six. The phase error is now the phase the outputs carry, which lies between the phase
the injections meet and zero correction. Against the phase the injections meet it grew by 1.9 to 10.7 ps at tt
and ff_hot and fell by 1.8 and 2.3 ps at ss_cold, and it misses at four points. Those figures, and the injection
spur at three points, follow from zero correction trailing the pulse centre and the
sampler's null sitting early of it (doc/loop.md, review-n3). `make -j3 ring-sweep` reads the ring at −40, 25 and
125 °C of each corner (doc/ring_sweep.md). The 0.3 fF columns are the doubled-load configuration (signoff/wires.toml), the
ring and loop benches unchanged with the wire load on every local net doubled, from its run in run Q, a clean-clone
`.ci/run` of commit 7aef91a; doc/wire_loads.md gives every row and block margin at both loads.

| row | limit | tt | ss_cold | ff_hot | tt, 0.3 fF | ss_cold, 0.3 fF | ff_hot, 0.3 fF |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.2 | 1.9271 | 1.4294 | 2.7617 | 1.8495 | 1.374 | 2.6493 |
| range_high (GHz) | ≥ 4.8 | 8.6664 | 6.6944 | 11.0645 | 8.0752 | 6.2255 | 10.3506 |
| band_overlap (%) | ≥ 10 | 45.9 | 67.55 | 36.79 | 28.96 | 57.42 | 24.02 |
| lock_tt, 200 MHz | ≥ 1 | 1 |  |  |  |  |  |
| lock_tt, 300 MHz | ≥ 1 | 1 |  |  |  |  |  |
| lock, 200 MHz | ≥ 1 | 1 | 1 | 1 |  |  |  |
| lock, 300 MHz | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| phase_error, 200 MHz (ps) | ≤ 15 | 21.571 | 25.346 | 19.851 |  |  |  |
| phase_error, 300 MHz (ps) | ≤ 15 | 14.997 | 18.529 | 13.98 | 13.965 | 19.146 | 14.662 |
| spur_inj, 200 MHz (dBc) | ≤ -35 | -23.77 | -37.68 | -25.62 |  |  |  |
| spur_inj, 300 MHz (dBc) | ≤ -35 | -35.63 | -32.82 | -36.98 | -30.22 | -30.13 | -42.94 |
| spur_half, 200 MHz (dBc) | ≤ -35 | -46.48 | -52.68 | -41.3 |  |  |  |
| spur_half, 300 MHz (dBc) | ≤ -35 | -44.93 | -45.92 | -51.35 | -45.03 | -45.32 | -44.15 |
| power, 300 MHz (mW) | ≤ 8 | 1.0116 |  |  | 1.0272 |  |  |
| step_agree, 200 MHz (%) | ≤ 20 | 37.09 | 26.38 | 52.97 |  |  |  |
| step_agree, 300 MHz (%) | ≤ 20 | 16.26 | 8.22 | 22.35 |  |  |  |
| sampler_offset, 200 MHz (ps) | reported | 1.892 | 4.208 | 1.333 |  |  |  |
| sampler_offset, 300 MHz (ps) | reported | 1.878 | 4.109 | 1.078 |  |  |  |
| phase_error_skew, 300 MHz (ps) | ≤ 15 | 15.003 |  |  |  |  |  |
| no_glitch | ≤ 0 | 0 | 0 | 0 |  |  |  |
| iq_order | ≤ 0 | 0 | 0 | 0 |  |  |  |
| jitter, 300 MHz (ps) | ≤ 4 | 10.1818 | 4.99742 | 10.9396 |  |  |  |
| jitter_stretch, 300 MHz (ps) | ≤ 3 | 10.1818 | 4.99742 | 10.9396 |  |  |  |
| track_bw, 200 MHz (MHz) | 0.5 to 2 | 0.0430817 | 0.0476457 | 0.0443295 |  |  |  |
| track_bw, 300 MHz (MHz) | 0.5 to 2 | 0.0704161 | 0.115707 | 0.061807 |  |  |  |
| peaking, 200 MHz (dB) | ≤ 1 | 0 | 0 | 0 |  |  |  |
| peaking, 300 MHz (dB) | ≤ 1 | 0 | 0 | 0 |  |  |  |
| il_range, 200 MHz (%) | reported | 0.971647 | 0.824998 | 0.808653 |  |  |  |
| il_range, 300 MHz (%) | reported | 0.920067 | 0.833269 | 1.00624 |  |  |  |
| lock_time, 200 MHz (us) | ≤ 10 | 8.705 | 8.125 | 7.86 |  |  |  |
| lock_time, 300 MHz (us) | ≤ 10 | 5.803 | 5.93 | 5.783 |  |  |  |
| logic_bench | ≤ 0 | 0 |  |  |  |  |  |
| logic_reset | ≤ 0 | 0 |  |  |  |  |  |

Generated by `doc/results_table.py` from the bench folders of a run on commit 8f01e43 and, for the 0.3 fF columns, of a doubled-load run on commit 7aef91a.

The logic's flow is not built yet. signoff/pending lists every
open item with its reason, and doc/design_review.rst the review findings with their tests. The logic is described
in doc/logic.md, the model bench and noise budget in doc/model.md, the codes bench in doc/codes.md and the
sampler's offset calibration in doc/sampler.md.

## Commands

    make          # signoff run signoff/sourcelock.toml, the whole sign-off
    make test     # the unit tests, then signoff whole on both configurations (what CI runs)

Blocks have their own benches at the typical corner (`make ring-tt`, `make sampler-tt`, `make div16-tt`,
`make rx-tt` and so on, listed in `benches/*.mk`), and `benches/ngrun DECK --corner tt` runs any deck. Outside
sign-off, `make logic-bench` runs the logic's scenarios, `make model-tt300` one point of the model bench,
`make codes-tt` the codes bench, `make il-range-tt` the locking range, `make -j3 ring-sweep` the ring bench at
-40, 25 and 125 °C of each corner (doc/ring_sweep.md), `make crossings` each block's shortest bench at the
crossings of the corners (doc/crossings.md), `make loop-dither` a loop point at ff_cold, 300 MHz with the level
held at 255.5 (doc/loop.md) and `make wires` the ring and loop benches with the wire load on every local net
doubled (signoff/wires.toml). `make -j2 wire-loads` runs each block's shortest bench at both wire loads and
`make wire-loads-table` makes doc/wire_loads.md from them and the two signoff runs.

## What it needs

- `signoff` on PATH. It is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means everything that failed is on the open list, signoff/pending, which CI prints.
- ngspice 45 with its OSDI loader and the Icarus bridge (`ivlng.so`), Icarus Verilog 13, Verilator for lint.
- The ASAP7 kit under `$PDK_ROOT/asap7`.
- Python 3 with NumPy and pytest (`.ci/run` installs them), and matplotlib for `make plot-tuning` only.

CI runs `make test`, which runs the main configuration and the doubled-load one (signoff/wires.toml) side by
side on six and two of the eight cores. In the main one the ring and codes benches run at three corners, the loop and model benches at six points
(three corners, two references), the skew bench at tt, 300 MHz and the logic bench once, side by side, and then
the three planted faults. Within a point, the loop bench runs its sampler seeds beside its I-path decks, the
model bench its block runs in three workers and the codes bench two decks at once. Run P took 63.5 minutes on
8 cores (signoff 63.2, of which the faults 13.7), over the 60-minute aim and under CI's 120-minute limit, and
read SIGNOFF OPEN with all three planted faults caught. Every loop point is over the 20-minute aim (32.9 to 45.4
CPU-minutes, doc/loop.md). Both are on the open list (bench-time). The doubled-load configuration adds the ring bench at three corners and the loop
bench at three points; with both, CI is aimed under 75 minutes. Run Q, the first `.ci/run` of both (a fresh clone of commit
7aef91a), shared the machine with development runs and did not pass: `make test` took 108.6 minutes, the main
run's loop point at ss_cold, 200 MHz passed its bench's 90 minutes, and the doubled-load run read one open-list row
that nothing failed any more, since removed. The runs now take six and two cores. Run R, `.ci/run` on a fresh clone of
commit 83974e5 with an empty HOME and no other runs on the machine, passed in 80.6 minutes: the main run took
80.2 (spec 64.4, the faults 15.8, all three caught) and the doubled-load run 74.5, both SIGNOFF OPEN, over the
75-minute aim and under 95 (ci-time-both, doc/failures.md "CI with both configurations").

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
