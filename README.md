# sourcelock

sourcelock is the clock multiplier in each tile of a scalable phased-array transmitter. It makes a 3.2 to 4.8 GHz
quadrature clock for the tile's element DACs and phase rotators, injection-locked to the 200 to 300 MHz I/Q
reference that the neighbouring tile forwards over a wire bond, so every tile stays phase coherent with the
others. It is built on the ASAP7 predictive kit at 0.7 V ±5 % from −40 to 125 °C, as hand-written SPICE
blocks around SystemVerilog logic. It is a pre-layout design.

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

## Results

Every figure below is from transistor-level schematic runs on the ASAP7 models, except where the run says model.
Run A is `signoff sim signoff/sourcelock.toml ring` at each corner (before the divider joined the oscillator
deck). Run B is the first `signoff sim signoff/sourcelock.toml loop --corner tt` of the whole loop, with the sampler of that time
(always-on inputs), trim 64 and no upstream skew. Run C is the same command on the current design (inj-gated sampler inputs,
preset trim, acquisition gear through the run, 2 ps steps); its 200 MHz point had not finished when this was
written. CI prints its own run in full.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| range_low (GHz) | ≤ 3.2 | 1.84 | 2.04 | 1.98 | A |
| range_high (GHz) | ≥ 4.8 | 9.20 | 6.82 | 11.47 | A |
| band_overlap (%) | ≥ 10 | 73.8 | −32.5 (open) | 50.9 | A |
| lock_tt, 300 MHz | 1 | injection-locked, 16 ring cycles every reference cycle; tracking decisions stuck at one sign, so not locked by the bench's rule | | | B |
| phase_error, 300 MHz (ps) | ≤ 15 | 5.98 | not run | not run | B |
| spur_inj, 300 MHz (dBc) | ≤ −35 | −42.3 | not run | not run | B |
| spur_half, 300 MHz (dBc) | ≤ −35 | −26.4 (worst seed's −8.5 ps skew untrimmed) | not run | not run | B |
| power, 300 MHz (mW) | ≤ 8 | 0.86 | | | B |
| sampler_offset (ps, reported) | | 1.30 | | | B |
| lock_tt, 300 MHz | 1 | 0: 16 ring cycles every reference cycle, decisions of both signs, but the phase moves 2.4 ps between windows (limit 1 ps) | | | C |
| phase_error, 300 MHz (ps) | ≤ 15 | 4.48 | | | C |
| spur_inj, 300 MHz (dBc) | ≤ −35 | −34.3 | | | C |
| spur_half, 300 MHz (dBc) | ≤ −35 | −42.5 | | | C |
| power, 300 MHz (mW) | ≤ 8 | 0.86 | | | C |
| sampler_offset, 300 MHz (ps, reported) | | 3.83 | | | C |

The model rows (jitter, tracking bandwidth, peaking, lock time, step agreement), the codes bench, the logic's
bench and flow, and every row at ss_hot and ff_cold for the loop are open; signoff/pending lists each with its
reason, and doc/design_review.rst the review findings.

## Commands

    make          # signoff run signoff/sourcelock.toml, the whole sign-off
    make test     # the unit tests, then signoff whole (what CI runs)

Blocks have their own benches at the typical corner (`make ring-tt`, `make sampler-tt`, `make div16-tt`,
`make rx-tt` and so on, listed in `benches/*.mk`), and `benches/ngrun DECK --corner tt` runs any deck.

## What it needs

- `signoff` on PATH. It is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means everything that failed is on the open list, signoff/pending, which CI prints.
- ngspice 45 with its OSDI loader and the Icarus bridge (`ivlng.so`), Icarus Verilog 13, Verilator for lint.
- The ASAP7 kit under `$PDK_ROOT/asap7`.
- Python 3 with NumPy and pytest (`.ci/run` installs them), and matplotlib for `make plot-tuning` only.

CI runs `make test`. The loop bench runs at six points (three corners, two references) side by side, and a point
takes 30 to 55 minutes of CPU (doc/loop.md), so CI's signoff run misses its 30-minute aim. Its wall time has not
been measured whole on the current design yet: the last whole attempt was stopped after 30 minutes to mend the
failures it showed (doc/failures.md).

## Layout

| folder | holds |
|---|---|
| analog/ | one block a file, and `sourcelock.sp`, the assembly |
| rtl/ | the loop's logic and its co-simulation wrapper |
| model/spice/ | behavioural twins of the blocks, same names and ports |
| benches/ | decks and bench scripts, make fragments |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | block ports, design review, failures |
| tests/ | unit tests of the measurements and the logic |
