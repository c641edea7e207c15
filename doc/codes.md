# Code changes, band steps and the forwarded clocks' park gate

## Park gate

During a search the forwarded clocks are held low, so the next tile never sees the probe frequencies. The logic
raises `park` on ck_ref, which is asynchronous to the divider, so the gate `fwpark` (analog/fwpark.sp) samples
it in a static flip-flop on the falling edge of the divider's Q. That is the one instant of the divided cycle when
both I and Q are low and I is the next to rise. A park therefore never cuts a pulse short, and after a release
the first edge out is a whole I pulse, followed by Q. The sample has four ring periods to settle before I can
rise, which is ample against metastability. Two NOR gates take the place of div16's tap loads in front of the
two fwdrv, so each forwarded path gains two gate delays and both stay matched.

| port | direction | function |
|---|---|---|
| park | in | high parks both forwarded clocks low, from the logic on ck_ref |
| i, q | in | div16's I and Q taps |
| gi, gq | out | gated I and Q, into the two fwdrv |
| vdd, vss | supply | |

## Band steps

Band bits 0 to 2 switch the capacitors on every ring node (capbank), and bits 3 and 4 the coarse current in idac.
The coarse current reaches the ring only as idac's ictl settles behind its decoupling capacitor, in about 0.3 ns
with a slower tail, while a capacitor switch with a sharp gate acts within 50 to 65 ps. At a coarse boundary the
two move the frequency by about 30 % each, in opposite directions. From band 16 to 15 the capacitance fell first,
so the ring ran up to 20 % fast for a few cycles, and with the phase buffers' high time of 43 % of a period that
left high pulses of 73 to 80 ps against the limit of 76 ps (run G, tt). The switched capacitors' charge is not the
cause: the capacitor bits alone (band 16 to 23 and back) move ck0 by 15 ps at every ring phase, which is what
their latency gives at that frequency change.

Each switch's gate therefore follows its bit through an RC of 250 ps at tt, scaled with rs and cs, so the
capacitance changes about as slowly as the current. We chose the time in a hand-over, where the code moves
against the band and the frequency stays within 0.3 %, so any step of ck0 is a kick. A longer filter leaves the
capacitance late and a shorter one early, and removing capacitance wants a shorter time than adding it.

| development run (schematic) | filter at tt | ck0 step, band up (ps) | ck0 step, band down (ps) | shortest high pulse (ps) |
|---|---|---|---|---|
| tt, band 15 to 16 at code 255 and back | none | +98 to +105 | -101 to -107 | 74.3 (limit 75.7) |
| tt, capacitor bits alone, band 16 to 23 and back | none | +15 | -15 | 70.5 (band 23, limit 57.9) |
| tt, coarse bits alone, band 8 to 16 and back | none | +146 to +152 | -89 to -95 | 93.7 |
| tt, band 15 to 16 at code 255 and back | 300 ps | +29 to +32 | -37 to -39 | 87.4 |
| tt, band 15 to 16 at code 255 and back | 450 ps | -3 to -7 | -10 to -11 | 83.4 |
| tt, hand-over, band 15 at code 480 and band 16 at 216 | 200 ps | +17 to +22 | +1 to +2 | 88.4 |
| tt, hand-over, as above | 250 ps, the design | -2 to +1 | +18 to +19 | 87.1 |
| tt, hand-over, as above | 300 ps | -4 to -7 | +19 to +21 | 85.5 |
| tt, hand-over, as above | 450 ps | -44 to -47 | +50 to +52 | 79.3 |
| ff_cold, hand-over, band 15 at code 480 and band 16 at 60 | 200 ps | -12 to -14 | +34 | 86.9 |
| ff_cold, hand-over, as above | 250 ps, the design | -26 to -27 | +45 to +46 | 79.8 (limit 77.1) |
| ff_cold, hand-over, as above | 300 ps | -25 | +45 to +46 | 79.0 |
| ff_cold, hand-over, as above | 450 ps | -50 to -51 | +65 to +66 | 72.9 (limit 76.9) |
| ss_hot, hand-over, band 14 at code 480 and band 15 at 309 | 300 ps | +4 | +4 | 91.5 |
| ss_hot, hand-over, as above | 450 ps | +9 to +11 | +1 | 91.8 |

Each row is six steps, three each way, landing at different ring phases, in the codes bench's circuit with
nothing else changing (a scratch driver around `benches/codes.py`'s deck, not committed). Band up is the step to
the higher band. At ff_cold the capacitance still comes late with the filter at 0.64 times its tt value, and
even at 200 ps the step going down is +34 ps, which the filter alone does not explain. The hand-over there also
moves six DAC bits at once, bit 8 among them (review-l1). A band step at a fixed code changes the frequency by 9 % at tt, and that change reaches
the ring with ictl's delay, so about 30 ps of the codes bench's band step is the late frequency change itself and
would remain with the two parts matched.

## Bench

The codes bench (`benches/codes.py`, `make codes-CORNER`) runs the free-running ring with its capacitor banks,
idac and bias, the eight phase buffers, div16, the park gate and both fwdrv into the bond model and the next
tile's receiver inputs. The sampler idles without injection, so its input devices stand in for it.

A first run of 10 ns measures the settled periods of bands 16 and 15 at code 255, each over the last 2 ns of
3.2 ns in the band, and the phase hit of one DAC carry each way. The 2 ns hold 4.6 cycles of band 15 at ss_cold
(2.28 GHz), where the 1 ns of the earlier 7.6 ns run held two. Three runs then make 16 DAC major carries (255 to
256 and back), 16 band steps between 15 and 16, which flip all five band bits and both coarse current bits, and
16 toggles of idac's dither leg at code 255, which is what the tracker's sigma-delta does with the level between
255 and 256. In each
run the changes come one period of x apart from 1.4 ns, or from six ring periods of band 16 where that is later
(2.44 ns at ss_cold), so that the 4.5 periods read before the first change come after the ring has started. We make x's period a whole number of band 16's ring periods and three sixteenths (with f_ref at most
300 MHz, and with room for 0.5 ns and 3.5 periods of the slower band after each change) plus the mean carry hit, so successive carries land three sixteenths of a ring cycle apart and 16 of them
on every sixteenth. The dither run's x leaves the carry hit out, since its toggles barely move the ring. The code inputs change 100 ps before x falls, so the same run serves the present idac and one
that retimes its bits on x. Park toggles 16 times over the carries' and band steps' runs, a divided period and a
twelfth apart, so its edges walk over the divider's phases and every park and release must take effect. The
dither run holds park low. The bench's log lists ck0's phase step at every carry, band step and dither toggle.

The runs share nothing, so the bench runs two at a time and the third when one of them ends. Two at once cut the
wall time of the two-run bench by a third to a half. Each starts from reset with the ring's held state. The first
(codes_dac) makes the carries at band 16 and the walk's first eight park toggles. The second (codes_band) makes the
band steps at code 255 and the other eight toggles, each eight whole divided periods earlier than in the walk, so
every toggle keeps its phase after the divider's reset. The third (codes_dither) toggles the dither leg at band
16, code 255. Each run is judged against its own band schedule, change times and toggles, and the figures below
combine them. Counts are summed, a phase step is the worst of any run, and each gap is taken over all 16 phases
of its kind.

| figure | meaning |
|---|---|
| runts | pulses on ck0, ck90, ck180, ck270 or at either end of the bond of fwd_i and fwd_q narrower than 35 % of the shorter settled period of the bands around them (16 periods for the forwarded clocks) |
| iq_swaps | forwarded edges out of the order I rise, Q rise, I fall, Q fall, from the divider's reset through the run, at the pad and at the far end |
| phase_dev_ps | largest step of ck0's phase at a change, from lines through its crossings before the change and from 0.5 ns after it, positive when late |
| phase_dev_dac_ps | the same over the DAC carries alone |
| phase_dev_dither_ps | the same over the dither leg's toggles alone (phase_dev_ps takes them too) |
| parks_missed | parks that did not hold the outputs for a divided cycle, and releases after which I did not rise within 1.4 divided periods |
| phase_gap_dac, park_gap | the largest share of a cycle that no DAC carry (ring phase) or no park toggle (divider phase) fell in |

## Results

Each figure below is from a schematic (transistor) run of `benches/ngrun "python3 benches/codes.py" --command
--corner CORNER` on the working tree of this change, with the filtered capacitor switches and idac's present bits
(no retiming). CPU is the two ngspice runs of the point. Run G's figures, before the filter, are in brackets.

| corner | runts | iq_swaps | phase_dev_ps | band 16 to 15 / 15 to 16, ck0 (ps) | phase_dev_dac_ps | parks_missed | phase_gap_dac | park_gap | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 (39) | 0 | -44.6 (-103.2) | -44.6 to -35.9 / +21.9 to +32.6 | 27.5 | 0 | 0.120 | 0.077 | 7.5 |
| ss_hot | 0 (0) | 0 | -64.5 (-75.6) | +24.6 to +36.9 / -64.5 to -55.9 | 17.1 | 0 | 0.108 | 0.160 | 7.2 |
| ff_cold | 0 (stopped) | 0 | +55.0 | -33.9 to -31.4 / +51.0 to +55.0 | 27.5 | 0 | 0.097 | 0.229 | 9.4 |
| ss_cold | 0 (34) | 0 | -57.5 (-95.5) | -57.5 to -54.5 / +27.6 to +35.9 | 34.7 | 0 | 0.139 | 0.078 | 6.0 |
| ff_hot | 0 (24) | 0 | +23.3 (-101.7) | -6.7 to +2.8 / -10.9 to -3.8 | 23.3 | 0 | 0.130 | 0.079 | 6.5 |

The forwarded clocks kept their order everywhere, and every park and release took effect whole, at the pad and at
the far end. With the filter no band step leaves a runt at any corner or crossing. At ss_hot band 15 runs faster
than band 16 at code 255 (4.65 against 4.15 GHz, logic-band-order), so there the step to band 16 slows the ring.
The band steps' figures include the late frequency change itself, about 30 ps at tt (see Band steps above). The
band steps land over less of the ring cycle than the carries (their largest gap is 0.15 of a cycle at tt, 0.24 at
ss_hot and 0.63 at ss_cold), because x's period is set for the carries. The DAC carries never made a runt, but
each one costs ck0 between 5 and 35 ps, late in both directions and more going down, against the 1 ps budget for
a major carry (sourcelock architecture, Blocks), which stays open until idac's carry is mended (review-l1). The
tracker's dither no longer crosses it (The dither leg, below).

At ff_cold trap still stops on "Timestep too small" at band0 within the first 1.5 ns of both runs, and the bench
repeats them under gear, which now runs to the end. Run G's repeat stopped at 39 ns at a band step, before the
filter. The bench's own cpu_min counts only the repeats, so the CPU above is the whole point's. Park's toggles
at ff_cold bunch between 0.88 and 0.99 of the divided cycle (park_gap 0.229), so the walk over the divider's
phases is coarser there than at tt.

### The corners ss_cold and ff_hot

The ss_cold and ff_hot rows above are the former crossings (ff at 0.665 V, passives at the opposite spread).
The table below is from the corners of that name in the locked limits (ss at 0.665 V and −40 °C with R and C
×1.2, ff at 0.735 V and 125 °C with R and C ×0.8), on the schematic, by `benches/ngrun "python3
benches/codes.py" --command --corner CORNER` (the command of `make codes-CORNER`) at commit 326ff41. CPU is the bench's own sum of its three ngspice runs.

| corner | band 16 / 15 at code 255 (GHz) | f_ref of x (MHz) | runts | iq_swaps | phase_dev_ps | band 16 to 15 / 15 to 16, ck0 (ps) | phase_dev_dac_ps | parks_missed | phase_gap_dac | park_gap | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.457 / 2.282 | 234.76 | 0 | 0 | -77.1 | -77.1 to -41.1 / +0.8 to +43.0 | 36.1 | 0 | 0.129 | 0.116 | 14.81 |
| ff_hot | 7.778 / 7.313 | 292.26 | 0 | 0 | +26.3 | -26.2 to -23.1 / +23.5 to +26.3 | 18.0 | 0 | 0.099 | 0.094 | 8.50 |

At ss_cold the ring runs so slowly in these bands that x's period is set by the 3.5 periods of band 15 that the
line after each change needs, not by the 300 MHz bound, so the run is longer and costs more. Every run was clean
of ngspice errors.

### The dither leg

The tracker's sigma-delta bit now drives a leg of idac of its own (idac's port d, one LSB), so a level between
255 and 256 toggles that leg and never the major carry. The third run of the bench toggles it 16 times at band 16,
code 255. The table is from `signoff sim signoff/sourcelock.toml codes --corner CORNER` on the schematic, tt at
commit c279235 and ss_cold and ff_hot at e74db82, which adds nothing in the bench's path, each corner run alone.
The crossing ff_cold, where the design review read the carry's hit at 26.7 ps, ran by `make codes-ff_cold` at
commit ace044c. The carries' and band steps' figures come from the same runs. CPU is the bench's own sum of its
four ngspice runs. Every run was clean of ngspice errors and none needed gear.

| corner | band 16 / 15 at code 255 (GHz) | dither toggles, ck0 (ps) | phase_dev_dither_ps | phase_dev_dac_ps | DAC up / down, ck0 (ps) | band 16 to 15 / 15 to 16, ck0 (ps) | runts | iq_swaps | parks_missed | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.431 / 3.983 | −0.2 to +0.3 | 0.328 | 27.94 | +14.4 to +20.4 / +25.5 to +27.9 | −48.3 to −40.0 / +27.7 to +39.5 | 0 | 0 | 0 | 10.27 |
| ss_cold | 3.293 / 3.117 | −0.3 to +0.3 | 0.337 | 31.08 | +9.8 to +17.0 / +26.3 to +31.1 | −46.8 to −23.4 / −24.9 to −14.7 | 0 | 0 | 0 | 11.60 |
| ff_hot | 6.192 / 5.367 | −0.1 to +0.3 | 0.335 | 22.12 | +14.6 to +17.5 / +21.2 to +22.1 | −42.6 to −42.1 / +59.1 to +59.4 | 0 | 0 | 0 | 8.85 |
| ff_cold (crossing) | 6.104 / 5.131 | −0.2 to +0.3 | 0.331 | 24.05 | +19.6 to +22.5 / +23.7 to +24.0 | −36.1 to −34.8 / +49.4 to +50.9 | 0 | 0 | 0 | 8.09 |

A dither toggle moves ck0 by a third of a picosecond at worst, against 22 to 31 ps for the major carry that the
old tracker toggled at the same level, so the sigma-delta no longer reaches the 1 ps budget of a major carry. The
carry itself is unchanged (review-l1) and is now met only when the level's integer part crosses 255 and 256. The
idac bench (`benches/idac.sp`, `benches/ngrun benches/idac.sp --corner tt`, commit e74db82, schematic) reads the
dither leg's step at code 255, coarse step 2, gain 1, as 1.003 LSB, and code 255 with the dither 0.024 LSB above
code 256.

### Carries and band steps in two runs

The table compares the bench before and after the split into codes_dac and codes_band, both on the schematic with
`signoff sim signoff/sourcelock.toml codes --corner CORNER -j 1`. The single run is commit 2b78af6 and the split
is commit 5ef6231 (ff_cold 92414f5, which moves a constant and rewords a comment), with the same blocks. Wall time is the whole bench, periods run included. CPU varies by about
10 % with the machine's load, and the split adds about 7 % more time points (two start-ups, 70.6 ns of simulated
time against 65.1 ns at tt).

| corner | bench | runts | iq_swaps | phase_dev_ps | phase_dev_dac_ps | phase_gap_dac | park_gap | parks_missed | wall (s) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | single run | 0 | 0 | -46.07 | 27.76 | 0.107 | 0.102 | 0 | 529 | 8.77 |
| tt | two runs | 0 | 0 | -48.36 | 27.76 | 0.107 | 0.090 | 0 | 282 | 8.41 |
| ss_hot | single run | 0 | 0 | -57.35 | 16.55 | 0.134 | 0.152 | 0 | 563 | 9.35 |
| ss_hot | two runs | 0 | 0 | -57.36 | 16.55 | 0.134 | 0.134 | 0 | 373 | 10.88 |
| ff_cold | single run | 0 | 0 | +64.94 | 26.70 | 0.189 | 0.364 | 0 | 577 | 9.49 |
| ff_cold | two runs | 0 | 0 | +64.63 | 26.70 | 0.189 | 0.341 | 0 | 337 | 9.73 |

The carries and the first eight toggles of tt come out exactly as before, since codes_dac is the single run's first
half. The band steps now start at reset rather than after the carries. At ss_hot the 16 carries took the ring
through whole cycles, so the band steps meet the same ring phases and move by 0.2 ps at most. At tt each carry
advanced the ring by 0.15 of a cycle rather than three sixteenths, so the band steps now land 0.38 of a cycle
away from where they did. Two of them fall at 0.89 and 0.92 of a cycle, inside the single run's widest gap, where
the step from band 16 to 15 is -48 ps. The toggles' placement assumes band 16's divided period, and the band
steps stretch or shorten it, so the divider phases that toggles 8 to 15 read depend on how many band steps have
come since reset. They read 0.03 to 0.04 of a cycle later at tt. At ss_hot the last two read 0.05 later, and toggle
7 reads 0.05 earlier, since it no longer follows the first band step. At ff_cold toggles 8 to 15 still bunch within
0.06 of a cycle (0.824 to 0.877, against 0.806 to 0.854 before), because band 15 runs 16 % slower there.
