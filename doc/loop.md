# The closed loop

The loop bench (`benches/loop.py`, bench `loop` of `signoff/sourcelock.toml`) judges the tile at one corner and
one reference frequency in two runs, because the whole transistor deck takes far too long to settle by itself.
The settling run is the tile's real-number model (`model/sv/`, driven by `model/tile_model.py`) around the loop's
own logic from `rtl/`, fitted to transistor measurements made by the same bench at that corner. The transistor
window then runs ten reference cycles of the whole transistor tile, started from the state the model settled
at. The bench shares no result with any other bench.

## Steps

1. Presets. The free-running ring with every load it has in the assembly (injection off) is measured at mid-code
   of the band that a table of the bands' tt frequencies, scaled by the ratio each run measures, puts nearest
   16 f_ref (one to three runs), then 64 codes towards the target, four periods each at 2 ps steps. The two codes
   give the line of frequency against code. The preset code is the one nearest 16 f_ref on that line, and the
   balance run measures the tile's own frequency there. Where that code lies past the DAC's top the preset steps
   to the band above, and under code 0 to the band below, as the chip's search ends on the pair around the
   target. A code past one of the tracking rails (32 and 479) has the neighbour on that side measured too, and
   the band whose code lies nearer mid-code is taken. The bench stops only where band 0 or 31 would need a code
   off the DAC, or where the target falls between two neighbours. A ring too slow to show four periods in a run
   sized for 16 f_ref is run again for as long as its second rise says, so the slow bands at ss_cold are timed.
2. Mismatch. 32 fixed seeds of 10 mV sigma (one draw a transistor, `benches/mismatch.py`) on the I path (rx,
   xor2 and pulsegen of I) give each seed's rise/fall skew of the injection instants and the pulse generator's
   delay from x to the pulse centre, and 32 seeds on the sampler are calibrated as the logic does at start-up and
   give each seed's null at its found trim code (`benches/sampler_offset.py`, doc/sampler.md). The worst I-path
   seed is the one of largest skew, the worst sampler seed the one farthest from the seeds' mean null. The worst
   I-path seed's skew is measured again at trim codes 0, 32, 96 and 127 in one deck of four copies, because the
   trim is steeper at its ends than near mid-code.
3. The balance run. The core of the tile runs at the preset code: ring, DAC and bias, the worst I-path seed's
   pulse generator, the worst sampler seed at its calibrated trim, the phase buffers and the divider, wired and
   loaded as in the assembly, with the pulse generator's input x from a source. The receivers and the XOR are
   left out, because the run reads each injection's own centre, and so are the forwarded clocks' park gate and
   drivers. A run of the same core without reference edges first gives its own free-running period, from a line
   through p0's rising crossings from 2 ns on, past the start where ictl still settles. The first injection lands
   on that run's crossing of p0 nearest 1 ns (placed with the pulse generator's delay), and each later one comes
   eight of those periods after the one before less a detuning that falls from +0.045 to −0.15 ring periods in
   fourteen steps. Between injections the ring runs free, so a line
   through p0's rising crossings two to six periods after an injection gives the phase that injection left and,
   carried on, the phase that the next one meets. Each injection thus gives the ring's phase before and after
   its correction and the sampler's decision. The decisions turn between two neighbouring phases, and the
   comparator's regeneration times at those two place the turn between them (the time grows as the log of the
   comparator's input). A line through the five injections nearest the turn gives the correction per injection
   (beta) and the detuning that holds the ring at the turn, and with the tile's own period between injections
   that detuning is the code at which the decisions balance at 16 f_ref. Injections after a slip (other than
   eight ring periods between two) or a wrong pol are left out.
4. Settling on the model. The model starts 10 LSB above the code of zero detuning with the trim at mid-code and
   goes through reset, the polarity search, acquisition (1/4 LSB a decision for 48 cycles), the tracking gear
   (1/32 LSB) and the skew servo, for twice the cycles the servo needs to cancel the worst I-path seed plus 2 ps
   of upstream skew of the worse sign (at least 4,000). Its fit is the balance run's: the tile's frequency at the
   preset code with the preset's LSB, beta, and the null (the detuning at the turn over beta, counted from the
   phase of zero correction), so the model settles at the code where the tile's decisions balance. The worst
   I-path seed's skew against the trim completes it.
5. The transistor window. The assembly with the worst I-path and sampler seeds, the logic restored in its
   injecting state (`rtl/cosim/loop_cosim.sv`, preset `restore`) at the settled trim and the settled level plus
   5 LSB, in the acquisition gear at one LSB a decision. The logic's outputs are low at the operating point, so
   bias and DAC come up for 4 ns while the ring starts from its held levels. A short run with injection off finds
   the first pulse centre and the ring's crossings, and the references are then moved so the first injection
   meets p0's rising crossing at the model's settled offset plus the phase of zero correction. The window is the
   ten reference cycles that follow. The sampler runs at its seed's calibrated trim code, and the forwarded
   clocks are released (park low).
6. The phase step. After the window both references move 10 ps late, from the injection on I falling in the
   eleventh cycle, and the run goes on for two more cycles. The ring's phase before each injection (from its
   free-running crossings between injections, as in the balance run), less a line through the injections before
   the step with its own level for rising and falling injections (the code is still walking in the acquisition
   gear), gives its response as a share of the step. The window's logic goes to the tracking gear on the edge
   after the window, so the step meets the gear that the model takes it in. The model runs again with the same
   step half way through its settling run, and step_err_pct is the largest difference of the two responses over the second to fourth
   injections after the step. The bench used to read the transistors' response at p0's crossing inside each
   pulse, which holds part of that pulse's correction, so it read ahead of the model's wherever beta is below 1
   (ss_hot, 300 MHz: 0.78 against the ring's 0.59 at the second injection).
   References come through 50 ohm with 20 ps edges, each phase output drives 10 fF and the forwarded clocks drive
   the bond model and the next tile's receiver input.

## Figures

| figure | definition |
|---|---|
| locked | the model settled (its last 256 cycles injecting in the tracking gear with 16 ring cycles each, pol right, the mean offset moved at most 1 ps from the 256 before, both signs among the rising and among the falling decisions, the trim still and off its rails), and in the transistor window every reference cycle holds exactly 16 rising crossings of ck0 (p0 buffered; p0 itself can cross twice while the short holds it at mid-supply), pol reads right at every injection, the decisions of the rising injections and those of the falling ones each hold both signs, and the corrections have the right sign (after the first cycle the ring's offset falls as the code rises, and every cycle whose two decisions agree is followed two edges later by a code step the way they ask), and the injections correct the ring (below) |
| phase_err_ps | the mean offset of p0's free-running rising crossings from the grid of injection instants over the window's last six cycles, late positive, less the worst sampler seed's deviation from the seeds' mean null, plus the sampler's 3-sigma. Between two injections the ring runs on a line (through p0's rising crossings from the second to the sixth ring period after the first of them), from the phase one injection leaves to the phase the next one meets, and each of its eight crossings is taken against the grid point that splits the interval into eight. The phase the injections meet and the crossing nearest each centre, inside the short, are noted for comparison |
| window_beta | the correction per injection that the window fits over its cycles after the first, printed beside the figures and judged by none |
| spur_inj_dbc, spur_half_dbc | the larger sideband of ck0 at f_out ± 2 f_ref and at f_out ± f_ref, from an FFT over exactly the last six reference periods |
| power_mw | mean supply power of the tile over the last six cycles, the next tile's receiver excluded |
| sampler_offset_ps | 3-sigma of the 32 calibrated sampler nulls |
| step_err_pct | the largest difference of the model's and the transistors' responses to the 10 ps reference step, in % of the step |

The window reads the decisions as the logic does: the injection on I rising at ck_ref's falling edge, the one on
I falling at the next rising edge.

A ring steered by its code alone meets every condition but the last. It drifts under the code's walk, the decisions
follow the drift, and the code walks back, so a script that replayed the rule on such a ring with no correction
passed 16 of 60 variants. The window therefore fits the correction itself. Each injection after the first cycle
gives the phase it met and the phase it left (from the free-running lines, as in the balance run), and one line
after = before − β (before − zero), with one zero for the injections on I rising and one for those on I falling,
gives beta. The window is locked only where beta lies within ±30 % of the balance run's and the injections leave
the ring nearer zero correction than they met it, in the mean. The unit tests replay the rule on a ring steered by
a one-LSB acquisition gear with β = 0 (every other condition met, read unlocked), with the balance run's β (read
locked), and with half or twice it. In run P (commit 8f01e43, schematic) the window's beta read 0.933 and 0.999 at
tt (300 and 200 MHz), 0.710 and 0.778 at ss_cold and 0.843 and 0.852 at ff_hot, against the balance runs' 0.869,
1.064, 0.768, 0.841, 0.787 and 0.802.

The phase error used to average the phase each injection meets, the late end of each interval's drift. Each
injection moves the ring β·|null| towards zero correction, so the outputs sit about half of that nearer on
average (from run M's balance runs on the schematic, 2.6 ps at tt, 300 MHz and 9.6 ps at ff_cold, 200 MHz). The mean over the
interval's crossings is (R − 1)/2R of the way from the phase an injection leaves to the phase the next one meets,
with R = 8 ring periods between injections. In run P the outputs' phase error read 14.997, 21.571, 18.529, 25.346,
13.980 and 19.851 ps at the six points in the order above, where the phase the injections meet gave 12.99, 10.92,
20.88, 27.20, 12.04 and 11.39 ps. At ss_cold zero correction lies early of the phase the injections meet, so the
outputs read less.

## The tile's null and correction

The balance run replaces two fixed estimates from the first tt window, a null 2.5 ps late of the sampler bench's
and a beta of 1.0. Runs of the loop bench on commit 32a4549 with this bench (schematic, `benches/ngrun "python3
benches/loop.py" --command`, with 8 seeds while designing and with the 32 of sign-off) gave the figures below. The
phases are p0's free-running crossing against the pulse centre, late positive. The predicted code is where the
balance run puts the turn at 16 f_ref, and the window's turn is the lowest code of its walk, about 2 LSB past the
balance because a decision reaches the code two edges later.

| point | seeds | worst seeds (I path, sampler) | beta | zero correction (ps) | turn (ps) | detuning at the turn (ps) | predicted code | window's turn |
|---|---|---|---|---|---|---|---|---|
| tt, 300 MHz | 8 | 4, 5 | 0.99 | +11.6 | +5.6 | −6.0 | 290.4 | 286 |
| tt, 300 MHz | 32 | 20, 5 | 0.91 | +11.9 | +7.8 | −3.7 | 286.5 | 282 |
| ss_hot, 300 MHz | 8 | 6, 5 | 0.59 | +9.2 | +7.4 | −1.0 | 166.0 | 160 |
| tt, 200 MHz | 8 | 6, 5 | 1.00 | +37.1 | −16.7 | −53.6 | 325.6 | 318 |
| tt, 200 MHz | 32 | 20, 32 | 1.22 | +30.0 | +11.7 | −22.3 | 290.7 | 287 |
| ss_hot, 200 MHz | 32 | 20, 5 | 0.78 | +17.3 | +10.1 | −5.7 | 138.5 | 134 |

At 4.8 GHz the decisions balance 4 to 6 ps (tt) and 2 ps (ss_hot) of ring phase early of zero correction. At 3.2
GHz they balance 18 and 54 ps early at tt for two pairs of worst seeds, the second with the tile held 1.7 % fast of
its free-running frequency. The null in the tile thus lies far from zero correction at 3.2 GHz and moves by tens of
ps from one pair of seeds to another, where the sampler's own bench gives a 3-sigma of 2 ps. The model's beta
agrees with the windows' step responses (step_err_pct 7.6 to 16.8 % in the 32-seed runs). The predicted code sits 2
to 6 LSB above the balance that the windows show, so the window starts 7 to 11 LSB from the transistors' balance
rather than 5. The preset's LSB, a chord over 64 codes, turns the detuning at the turn into codes, and a 10 % error
in it over the 55 LSB of the second tt 200 MHz point would give that much. The core deck's x from a source in place
of the XOR is the other difference we know of.

The balance run drives the tile's own reference path: the seeded receiver of I at the trim that the I-path decks
give, the receiver of Q and the seeded XOR, from ref_i and ref_q sources through 50 ohm with 20 ps edges and the
upstream skew on I's rising edges, as in the whole deck. Its injections therefore alternate between I rising and I
falling. The first reference edge is placed from a short deck of the receivers and XOR (122 ps at tt) plus the
pulse generator's delay, so that the first injection meets a rising crossing of p0. Each kind of injection gets
its own turn, zero and null, with one beta for both. Injections whose centres alternate by a skew S leave the two
kinds' phases 2S/(2 − beta) apart, so both kinds balance at S = (fall turn − rise turn) + beta (rise null − fall
null)/2. The model's sampler takes the mean null, and its rx skew is the I-path decks' curve moved to the balance
run's skew at its trim, so the model's servo settles where the tile's rising and falling decisions each balance.

In the 32-seed run at tt, 200 MHz (commit 313fb09, schematic, `signoff sim signoff/sourcelock.toml loop --corner
tt --at fref=2e8`) the two kinds turned at +12.99 and +12.88 ps (nulls −18.07 and −18.16 ps, beta 1.236). The
centres' skew with the upstream 2 ps was +1.04 ps where the I-path decks give −0.17 ps, so the model's trim moved
from 42 to 45, and the window locked with both signs on each edge (locked 1, phase_err_ps 13.48 read at the
pinned crossing, spur_inj_dbc −23.0, spur_half_dbc −37.7, step_err_pct 6.6). The balance run took 663
CPU-seconds there, against 6 to 8 minutes without the receivers. Run J's window at this point, with the balance
run's trim from the I-path decks alone, had its rising decisions read early in every cycle (locked 0).

### The null sets the injection spur

A locked tile sits where its decisions balance, so every injection meets the ring at the turn and moves it by beta
times the turn's distance from zero correction. The DAC holds the ring that far off 16 f_ref, so the phase is a
sawtooth of that peak-to-peak size at the injection rate. Its fundamental is a spur of 20 log10(f_out beta |null|)
dBc. Run L's balance runs (commit 2b78af6, schematic) predict the windows' spur_inj closely:

| point | beta | null (ps) | predicted spur_inj (dBc) | window's spur_inj (dBc) |
|---|---|---|---|---|
| tt, 300 MHz | 0.90 | −5.7 | −32.2 | −33.3 |
| tt, 200 MHz | 1.06 | −19.4 | −23.6 | −23.6 |
| ss_hot, 300 MHz | 0.84 | −7.1 | −30.9 | −32.3 |
| ss_hot, 200 MHz | 0.79 | −7.8 | −34.2 | −36.5 |
| ff_cold, 300 MHz | 0.90 | −11.3 | −26.2 | −26.7 |
| ff_cold, 200 MHz | 0.88 | −21.9 | −24.2 | −24.8 |

The nulls are the mean of the two kinds of injection. Meeting −35 dBc needs beta |null| within 3.7 ps at 4.8 GHz and
5.6 ps at 3.2 GHz, so spur_inj closes only with the null in the tile near zero correction (sampler-null, M6), which
is what the plan's 2.5 ps budget asks for.

The phase error pulls the other way. The ring's free-running phase sits at the turn, 6 to 12 ps late of the pulse
centre in run L, and the window's mean offsets (7.7 to 14.2 ps) follow it, while zero correction lies 14 to 34 ps
late. Moving the turn onto zero correction would cut the spur and push the phase error past 15 ps. Both rows
close only when the injection's own zero comes near the pulse centre and the sampler turns there. Development runs
with a quarter of the short moved to the next stage (p1 to p5) put the zero within 5 ps of the centre at five of
the six points and at +12.8 ps at ff_cold, 200 MHz (doc/failures.md, "Injection's zero correction").

## The corners ss_cold and ff_hot

The loop point at ss_cold (ss, 0.665 V, −40 °C, R and C ×1.2), 300 MHz ran on the schematic by `benches/ngrun
"python3 benches/loop.py" --command --corner ss_cold --param fref=3e8 --out build/loop/ss_cold300` at commit
6c498c5, with 3 ps steps and no ngspice error in any deck. The tt band table put the first guess at band 23,
the highest band it holds, where 4.8 GHz would need code 1453. The preset stepped up through bands 24, 25 and
26 (codes 804, 684 and 563) to band 27 at code 446.35. Those 11 frequency runs took 455 of the point's 2677
CPU-seconds (44.6 CPU-minutes, 32 minutes of wall time), since each one at ss_cold also runs ngspice's own
operating-point search after the quick one fails. The balance run read beta 0.885 and 4.79075 GHz at code 446,
and the window's codes stayed between 443 and 449.

| figure | ss_cold, 300 MHz |
|---|---|
| locked | 1 |
| phase_err_ps | 20.77 (7.65 at the crossing the short pins) |
| spur_inj_dbc | −32.12 |
| spur_half_dbc | −36.98 |
| power_mw | 0.829 |
| step_err_pct | 12.89 |
| sampler_offset_ps | 4.11 |

The phase error misses 15 ps because the window's mean offset is 19.4 ps late of the pulse centre, with the
balance run's null at +4.5 and +6.2 ps from zero correction, which lies 14 ps late. At ff_hot, 200 MHz no band
reaches 3.2 GHz with the present ring (band 0 runs at 4.25 GHz at mid-code). The point (commit f66b5d9) stepped
down from band 7 through every band and stopped at its preset with "no band reaches 3.200 GHz at this corner:
band 0 would need code -331", after 18 frequency runs and 8.0 CPU-minutes. The ss_cold, 200 MHz point found
band 22 at code 287.16 and stopped at its balance run, whose sweep, laid on the preset's line while the core ran
0.45 % faster, ended short of the turn (doc/failures.md, "Loop bench at ss_cold, 200 MHz"). With the sweep laid on
the core's own frequency (commit 91adec9, schematic) the point found band 16 at code 190.36, and its balance run
turned at +25.02 ps on I rising and +24.28 ps on I falling (nulls +4.29 and +3.69 ps, beta 0.923).

## The dither at mid-code

`make loop-dither` runs the loop bench as `python3 benches/loop.py --seeds 2 --hold-level 255.5` at the crossing
ff_cold (ff, 0.735 V, −40 °C, R and C ×0.8), 300 MHz, through `benches/ngrun`. Everything before the window is
the loop bench's own, with two mismatch seeds as the block-by-block swap takes, so the point never runs more than
three ngspice runs at once. The window then starts in the tracking gear with freeze on. The tracker's level stays
at 255.5, so the binary code holds 255 and the sigma-delta toggles idac's dither leg every reference cycle, which
is where the old tracker toggled idac's major carry.

The point ran once on the schematic at commit 3abbe6f, with edits to the codes bench and the chip model's invariants
under way beside it, neither in the loop bench's path. The preset took band 13, the band of its pair whose code
for 4.8 GHz lies nearer mid-code (269.3), and the balance run and the settled model put the balance at level
288.5, so the held level leaves the ring 33 LSB (about 1.2 %) slow of its balance. The ring stayed locked
through the window, with 16 ring cycles in every reference cycle, pol right throughout, and p0 29.6 ps late of
the pulse centre, so every decision after the restore's own read late. The saved waveforms show dither reading 0
and 1 in alternate cycles and code 8 low throughout. The window's lock flag reads 0 by construction, since a held
level gives neither both decision signs nor a code that moves.

| figure | level held at 255.5, dither toggling | level held at 255.0, dither low |
|---|---|---|
| spur_half_dbc | −47.50 | −46.83 |
| spur_inj_dbc | −30.44 | −30.05 |
| sideband at f_out ± f_ref/2 (dBc) | −50.35 | −134.1 |
| ring offset per cycle (ps) | 29.48 and 29.72 in alternate cycles | 29.98 |
| phase_err_ps | 30.04 (11.99 at the crossing the short pins) | 30.42 (12.29) |
| power_mw | 1.193 | 1.193 |
| step_err_pct | 9.86 | 14.96 |
| CPU (min) | 24.3 (balance run 7.4, whole deck 11.5) | 24.1 (balance run 7.0, whole deck 11.9) |

The second column is a development run of the same command with `--hold-level 255` at commit bf09122, which
changes nothing in the bench's path, made to isolate the dither. With the fraction at zero the sigma-delta never
carries, and the saved dither stayed low. The sideband at f_ref/2, where a dither of period two reference cycles
puts its own tone, was read afterwards from each run's ck0 by `measure.sidebands` over the same six cycles at
half the reference frequency. The bench itself prints only f_ref and 2 f_ref.

Run M's window at ff_cold, 300 MHz, whose sigma-delta crossed idac's major carry three times, read spur_half
−19.1 dBc (design review, finding N5). With the dither on its own leg, the toggle moves the ring by 0.24 ps from
one cycle to the next, and spur_half reads −47.5 dBc against −46.8 dBc with the dither held low, so the dither
costs spur_half nothing that these runs resolve. Its own tone lies at f_ref/2, at −50.4 dBc. spur_inj and the
phase error in both runs come from the ring held 1.2 % from its balance and are not the rows' own condition.

## The skew bench

Bench `skew` is the loop bench run as `python3 benches/loop.py --q-late 10` (`make skew-tt`): Q is placed a
quarter period plus 10 ps behind I at the whole deck's ref_q and at the I-path decks' Q receiver, and the balance
run's x, which stands in for I xor Q, stays high 10 ps longer. Because x rises on I's edges, Q's lateness moves
only x's falling edges, and the pulse generator fires on x rising. Its phase_err_ps is computed exactly as the
loop bench's. Run on commit 2108d85 (tt, 300 MHz, schematic, `signoff sim signoff/sourcelock.toml skew --corner tt
-j 1`), it locked with phase_err_ps 4.32 in 2408 CPU-seconds, against 4.14 for the loop bench on the same commit.
The injection centres came 209.00 and 206.99 ps after I's rising and falling pad edges, within 0.01 ps of the
plain run, and the skew run's own whole deck rerun by hand with Q on time read 4.31 ps, so the 0.18 ps between the
two benches comes from a different walk of the code (the balance runs differ by about 0.03 ps), not from Q.

## Run F

Run F is the loop bench at tt on commit 3430b66 (the calibrated sampler, before the smaller capacitor steps and
the park gate), both references, 32 seeds, schematic, run by `benches/ngrun ... --command` on an export of that
commit. At 300 MHz it locked: phase_err_ps 3.30, spur_inj_dbc -28.62, spur_half_dbc -37.21, power_mw 0.8485,
step_err_pct 8.78, sampler 3-sigma 1.78 ps. At 200 MHz it did not lock (doc/failures.md): phase_err_ps 9.49,
spur_inj_dbc -28.17, spur_half_dbc -38.39, step_err_pct 8.90. The points took 1764 and 2011 CPU-seconds, of which
the whole deck with the phase step took 611 and 801 and the 32 calibrated sampler seeds about 470.

## Run cost

CPU of every bench point in run P (the fresh-clone CI run of commit 8f01e43 at the corners tt, ss_cold and
ff_hot, all points sharing 8 cores), generated by `doc/cpu_table.py build/signoff/sourcelock/spec --commit
8f01e43` from the lines each bench prints. Run P holds the cuts below and the codes bench's dither deck, which
added about 4 CPU-minutes to each codes point against run N (8.1 to 10.6). The paragraphs after the table
describe runs L and M at the old corners:

| bench | point | CPU-minutes |
|---|---|---|
| loop | ff_hot, 200 MHz | 41.5 |
| loop | ff_hot, 300 MHz | 32.9 |
| loop | ss_cold, 200 MHz | 45.4 |
| loop | ss_cold, 300 MHz | 38.6 |
| loop | tt, 200 MHz | 41.7 |
| loop | tt, 300 MHz | 33.3 |
| skew | tt, 300 MHz | 33.3 |
| model | ff_hot, 200 MHz | 6.0 |
| model | ff_hot, 300 MHz | 5.0 |
| model | ss_cold, 200 MHz | 6.9 |
| model | ss_cold, 300 MHz | 8.5 |
| model | tt, 200 MHz | 5.8 |
| model | tt, 300 MHz | 6.6 |
| ring | ff_hot | 9.7 |
| ring | ss_cold | 9.9 |
| ring | tt | 9.7 |
| codes | ff_hot | 14.3 |
| codes | ss_cold | 13.9 |
| codes | tt | 13.8 |
| logic | tt | 4.3 |

Generated by `doc/cpu_table.py` from the bench folders of a run on commit 8f01e43.

A loop point's CPU goes mostly to the transistor window and the balance run. At tt, 300 MHz:

| part | run L (s) | run M (s) |
|---|---|---|
| presets, two or three free-running runs | 96 | 79 |
| I-path seeds (four decks of eight) and the trim curve | 236 | 204 |
| 32 sampler seeds and the nominal | 585 | 548 |
| balance run and its reference path | 417 | 400 |
| start run | 70 | 77 |
| transistor window, ten reference cycles and the step | 771 | 798 |
| whole point | 2183 | 2114 |

The same decks cost 5 to 15 % more or less from run to run with the load on the machine, so only the balance
run's cut is a change of the bench.

The balance sweep now stops after 15 injections instead of 17; run L's fits came out the same from the first 13
at every point. Within a point the sampler seeds run in three workers beside the I-path decks, two at a time, and
each ngspice run counts its own CPU. That shortens a point's own chain, but with every point doing it the benches
ask for more than the 8 cores, so the benches took 56.7 minutes against run L's 59.5: they end with the ff_cold,
200 MHz point, whose balance, start and window runs at 2 ps alone take 40 CPU-minutes in series. The faults
took 18.2 minutes against 16.0. Signoff runs each fault's points two at a time, so the model fault's six points
take three rounds of five to six minutes, while the codes bench, now two decks at once, takes two rounds of six.
KLU for every deck, larger steps, ff_cold at 3 ps and a shorter sampler pre-roll were tried and not kept
(doc/failures.md), so every loop point stays over the 20-minute aim and CI over 60 minutes (bench-time).

For CI under 60 minutes the benches must end within about 42 minutes and the faults within about 15. The first
needs both less CPU in all (about 390 CPU-minutes now, 330 at most on 8 cores) and a shorter chain at ff_cold,
200 MHz, which the balance run and window at 3 ps would give if ff_cold ran clean there. The second needs a model
point under about five minutes of wall time, since the model fault takes three rounds of two points.

### Cuts after run N

Each cut below was measured on the schematic with `signoff sim signoff/sourcelock.toml BENCH --corner tt -j 1`, one
point at a time, while other work shared the machine, so a deck's own CPU varied by up to 40 % between runs. Where
that happened the comparison is made on the chain of runs rather than the sum.

| cut | commit | point | wall before (s) | wall after (s) | CPU before (s) | CPU after (s) | figures |
|---|---|---|---|---|---|---|---|
| model bench in three workers | 6b11064 | tt, 300 MHz | 173 | 150 | 182 | 188 | the same, every printed line |
| model bench in three workers | 6b11064 | tt, 200 MHz | 237 | 197 | 246 | 236 | the same, every printed line |
| sampler trim by trials | d7998a8 | tt, 300 MHz, 32 seeds and the nominal | 152 | 143 | 406 | 301 | the same, every seed's otrim and null |
| sampler trim by trials | d7998a8 | tt, 3.2 GHz, 32 seeds and the nominal | not timed | not timed | 366 | 259 | the same, every seed's otrim and null |
| sampler trim by trials | d7998a8 | ss_cold, 4.8 GHz, 32 seeds and the nominal | not timed | not timed | 522 | 354 | the same, every seed's otrim and null |
| balance and window at 4 ps, not kept | 0696c91 with MAX_STEP 4 ps | tt, 300 MHz, loop | not run | 1063 | 2034 (run N) | 1315 | moved (doc/failures.md) |

The model bench runs its decks in a pool of three workers. The band search plays the serial binary search on the
results it has and on guesses from the band table for the rest, and runs the next three decks that the search
would ask for side by side; only the runs that the search asks for reach it, so the bands it probed, the band
table and the code are the serial search's. Its six frequency runs took three rounds in place of six at both
points, with no wasted run. The two DAC runs, the sixteen bias points beside the injection run and the four
cold starts in Icarus also run side by side. The kick run and the injection run stay one after the other, since
the injections are placed on the period that the kicks measure, and they are now about 80 % of a point's wall
time (122 of 150 s at tt, 300 MHz). The model fault's rounds therefore shrink by about 15 %, not by the half that
would bring its six points under 8 minutes.

At ss_cold (commit 6b11064's bench, schematic, both points) the band table's guesses missed once a point, in the
walk's last round, which cost one wasted frequency run of about 10 CPU-seconds. The band searches took 28.5 s
(300 MHz) and 50.9 s (200 MHz) of wall time for six needed runs each, and the points took 178.5 and 221.5 s.
Every model figure came out as run N printed it: jitter 4.99709 ps, track_bw 0.115698 and 0.0476135 MHz,
il_range 0.833259 and 0.824685 %, lock_time 5.93 and 8.125 us.

The sampler seeds' calibration ran the SAR's six transients a seed. It now runs one code a trial, placed by the
comparator's resolve time as the null's bisection places its runs, until a code reads early and the next one late;
the trim is monotonic, so the SAR ends on that code. The nominal and the 32 seeds took 101 trials in place of 198,
and the null runs stayed at 104. Run by hand as `start_sampler_offsets()` runs it (three workers, the loop bench's
netlist and header at tt, 4.8 GHz, schematic), every seed's otrim and null and every summary line came out the
same. The bench before and after the cut was also run one after the other at tt, 3.2 GHz (108 trials in place of
198) and at ss_cold, 4.8 GHz (106), with the same seeds' otrims and nulls from both; the ss_cold one printed run
N's 4.109 ps, and the tt one 1.891 ps against run N's 1.892 both before and after, as it took the 300 MHz point's
header. The sampler runs beside the I-path decks, which take about as long, so the cut is mostly CPU, 26 to
32 % of the sampler's, or about 2.5 of a point's 35 CPU-minutes in run N's terms.

At 4 ps the balance run and the window of tt, 300 MHz ran clean and took 212 and 537 CPU-seconds, but
spur_half moved by 7 dB and step_agree by 7 points, so the step stays at 3 ps (doc/failures.md). The codes bench
is unchanged, since its two decks already run at once after the periods run.

With the two cuts kept, the benches should take about 373 CPU-minutes where run N's took 390: the sampler cut
saves about 2.5 CPU-minutes at each of the seven loop and skew points, and the run-ahead at the other corners
adds about 10 CPU-seconds to a model point. That is still over the 330 that 8 cores give in 42 minutes.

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
