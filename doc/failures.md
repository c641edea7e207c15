# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
(transistor) runs of the named bench unless stated.

## div16: self-correction too weak
An eight-stage Johnson counter has illegal cycles. A correction of the form D_k = s_(k-1) & (a | b) left
illegal cycles made of runs of length 2 alive. An exhaustive check of all 256 states gave
d0 = !s7 & (s0 | (!s4 & !s6)), which keeps every legal transition and recovers from any state within 16 clocks
(benches/div16.sp recovery run from 10011001, legal at clock 16).

## fwdrv: far-end edge stalled at ss_hot
With a bare inverter into the bond model, the first step of the LC staircase stalled below 90 %, and the far-end
edge was 57 ps at ss_hot. More fins alone (160/150) gave 54 ps and rang harder at ff_cold (317 mV overshoot).
A 60 ohm series termination ({rs}-scaled) behind a 340/300-fin stage gives 23 ps at ss_hot (benches/fwdrv.sp).

## fwdrv: skew trim broke the edge
Shrinking the output pull-up to 270 fins to trim the rise/fall skew pushed the ss_hot rise back to 56.8 ps. The
skew is trimmed in the predriver instead (66/54 fins): -0.5, +0.4 and +1.0 ps at ss_hot, tt and ff_cold.

## Operating point at -40 C
At -40 C the first Newton step of any deck holding div16 gives NaN, and gmin and source stepping fail (tt at
-40 C fails too, ff at 25 C passes). klu, gminsteps, srcsteps, itl1, abstol, noopiter, gmin and rshunt of 1e11
or 1e12 did not help. `.option rshunt=1e10` does. It adds at most 70 pA to a node, under 1 mV of droop on a
held node in a clock period. Every deck that holds div16 sets it, the loop bench's too.

## Bench pitfalls
- The ringing after the forwarded clock's far-end rise dips below 90 %, so a fall measured from a fixed time
  caught the ringing. Each far-end edge is now measured from its own input edge.
- An ngspice `let` vector made before `tran` is not visible after it. Such vectors are made in the constant
  plot first.

## sampler: null late by 2 to 3.4 ps
The first cut (1-fin tail, 2 fF) had its null at +3.4 ps. The shared tail node idles near max(p0, p4) - Vt,
discharges at the start of inj and recharges from the conducting side afterwards, so the integration window
lags inj. A 16-fin tail and matched transmission gates (1 N and 2 P fins) that delay p0 and p4 alike bring the
null to -0.12 ps at tt, 4.8 GHz (benches/sampler.sp).

## sampler: decision hysteresis
With a NAND latch on the comparator outputs the null depended on the previous decision by about 0.5 ps, because
the latch's input load changes with its state. Isolating inverters and a NOR latch cut it to 0.18 ps.

## sampler: offset 1.64 ps
The first offset run (32 seeds, 10 mV sigma, tt) gave a 3-sigma of 1.64 ps against the 1.5 ps budget. Moving one
device at a time by 10 mV showed the comparator's 2-fin latch NMOS moved the null most (0.27 ps). Its latch pair
is now four 1-fin units a side, which gave 1.30 ps at 4.8 GHz and 1.42 ps at 3.2 GHz. That run drew one offset
for each device line, so a pair built of unit lines averaged their draws, which understated the offset (see
"Mismatch drawn a line, not a transistor" below).

## sampler bench pitfalls
- PULSE's width parameter is the flat top only, so the first bench pulse was 15 ps too wide.
- At the operating point the set/reset latch sits near 0.33 V, so dec is read only after a first decision.
- In ngspice's control language `>` in `let` is no comparison (use `gt`), `meas` evaluates no arithmetic in
  `td=` or `val=`, and of two `.param` lines for one name the last wins.

## Logic co-simulation: a fatal error did not fail the run
A `$fatal` in the d_cosim wrapper left ngspice running with the logic's outputs at 0, and ngspice exited 0. The
wrapper now calls `$error` before `$fatal`, so the log holds an error line that fails the run.

## Behavioural twins: slow and singular
- The first twins took 10.5 minutes for one loop run, because steep tanh clamps (5 mV) and a 20 uV comparator
  made the solver take 10 iterations a time point. Linear RC edges, adc_bridge comparators on `%vd` and a softer
  pulse ramp made them about five times faster.
- Twin ramp nodes had no DC path, so the operating point hit a singular matrix. A 1e12 ohm leak on each fixed it.
- `ddt()` in a B-source gave out-of-range errors in the capbank twin. It uses the scaled current of a 1 fF
  reference capacitor instead.
- The ring twin's lock range was about -0.8/+1.3 %, because the error was read at the instantaneous angle,
  which turns a quarter period during the pulse. Reading the error at the pulse centre gave ±1.1 to 1.3 %.

## Tracking: acquisition step too big
An acquisition step of 0.5 LSB a decision left a ±2.5 LSB limit cycle, so tracking needed about 40 cycles after
the gear change (behavioural loop, tt). The acquisition step is 0.25 LSB (acq_shift 8).

## Loop bench: the ring held by en alone has no operating point
With the output buffers on the ring, the operating point with en low did not converge (singular matrix on the
dummy sampler gates). The loop bench gives the held levels (p0 to p3 low, p4 to p7 high) as .ic.

## ring: the en hold did not hold
A PMOS holding p4 high could not beat p4's unstarved 30-fin pull-down. en low now pulls p0 and p7 low with
NMOS devices, which fight only the header-limited pull-ups, and p4 goes high by logic. Every node carries an
identical hold NMOS, so the nodes stay loaded alike.

## idac: the major carry went backwards
The large legs' small switches dropped voltage and the subthreshold legs lost current through drain-induced
barrier lowering, so code 255 to 256 moved the frequency by -0.064 %. Switches sized like their legs, and idle
legs dumped into a diode held near the ictl level, give +0.030 to +0.036 % (0.97 to 0.99 LSB) at tt
(benches/ring_tune.sp).

## ring: band 24 at code 511 fell below band 23
The ring follows its current less closely on the top coarse step. Extra DAC reference current at k of 2 and up
keeps every band above the one below at both code ends (smallest step +1.2 %, band 23 to 24 at code 511).

## idac: reference settling
The DAC reference settles about 2 ns after bias starts, so the ring power bench measures from 5 ns on.

## Logic: the polarity slip overshot
The first transistor loop run (tt, 300 MHz) slipped the ring by an open-loop half period (+1 % for three
reference cycles, 0.48 T_out). With the DAC's step response and the free-running drift, the ring crossed the whole
pol = 1 region in one slip, twice, and injection came on 73.5 ns into an 80 ns run. The slip is now a stepped
search that moves the code by 1 % for one cycle at a time and reads pol after every step, so the ring lands
between -0.09 and +0.07 T_out of the basin's middle (tests/loop_control_tb.sv, 40 start phases at three code
offsets). Two refinements followed in the same testbench: the ramp turns only on the latest read (an older read
showing drift past the top edge started injection at 0.351 T_out), and an entry counts only after a wrong read
with the up ramp running (a ring drifting down over the top edge had started injection at +0.28 T_out).

## Logic: code 0 for a cycle after ring_en
A registered load put the preset code on the DAC one edge after ring_en, so the ring ran one cycle at code 0.
The preset now loads while the sequencer sits in its first state.

## Bands out of order at ss_hot
The ring bench (signoff sim, ss_hot) found band 16 (3.65 to 4.05 GHz) entirely below band 15 (4.19 to 4.85 GHz):
across that coarse current step the frequency at code 0 falls to 0.87 times, where at tt it rises 1.035 times.
Band 8 also sits below band 7 and band 24 below band 23, and the DAC span falls from 21 % to 8 % over the four
coarse steps. 3.2 to 4.8 GHz is still covered, but band_overlap reads -32.5 % there. The coarse steps of idac must
rise more at ss_hot. Not fixed yet; the row stays open.

## Ring bench: time step at ff_cold
At ff_cold, band 0 at code 0 stopped on "Timestep too small" with steps of 3 ps and more (a hundredth of the
expected period is 4 ps there). Gear, a different .ic, or a resistor or capacitor on band0 did not help. The
free-running runs of the loop and ring benches capped the step at 1 ps, which cost 1.8 times the CPU at tt and
moved no frequency by more than 0.02 %. The ring bench now caps it at 2 ps or 1 % of the expected period,
whichever is smaller (3 ps also stopped at ff_cold band 12 code 0, again on band0), and a run that fails is
repeated at 1 ps. The loop bench's band search runs at 2 ps and its final pair of codes at 1 ps.

## Ring bench: 24 to 45 CPU-minutes a corner
Every run took 1 ps steps, went on 25 to 35 % past its window, saved every node and found its operating point
only after a failed first attempt (4,000 iterations at ss_hot). The ring bench now stops each run when its window
is measured, saves p0 alone, starts Newton from the nearest measured point's operating point and caps the step
as above. At the three corners it took 287, 322 and 287 CPU-seconds here (signoff sim, other runs sharing the
machine), with no figure moved by more than 0.05 % in frequency or 0.1 point of overlap.

## pulsegen: stb stuck high in the tile
The inner nodes of stb's NAND stack were named b1 and b2, the names of pulsegen's band ports. In the tile at band
18 stb never fell, so the sampler made no decision, and band bits 1 and 2 were joined through a transistor. The
pulsegen bench ran at a band where it did not show. The nodes are now q1 and q2.

## Loop bench: preset code off the tile's own zero
The preset timed six periods just after start-up in a deck without the divider. In the tile the ring's period
repeats a pattern every four cycles (207.8 to 208.8 ps at 4.8 GHz, the divider kicking through its buffer), and
six early periods gave 3.4 LSB of bias: changing only the .ic moved the preset by 3.4 LSB, where a 16-period
count in the tile moved by 0.02 LSB (benches/r2_sweep.py, tt). The oscillator deck now holds the divider and the
forwarded-clock drivers, searches count four periods, and the two final codes count 16.

## Sampler null is not the zero of the injection's correction (R2)
The open-loop DAC sweep of the whole tile (make r2-tt, tt, 4.8 GHz) found the code of zero correction at 297.4,
but the sampler's decisions read "late" at every code from 289 to 313 and balance only near 321, 23.6 LSB away
(the limit is 1.4 LSB); in phase the null sits about 4.4 ps early of zero correction. In the tile the ring's
switch does not pull the pair together within the pulse (p4 opens near 0.70 V, p0 reaches about 0.44 V by its
end), and the sampler's NMOS pair weights the high gate voltage steeply, so int_a - int_b ends at +110 to +120 mV
at every strobe. The sampler's own bench drives p0 and p4 from independent sources without the short, so it did
not show this. The same stuck decision kept the whole loop's tracking from closing (tt, 300 MHz: dec never
changed in 30 reference cycles).

## ring: en does not hold at high current
With en low, the 10-fin hold NMOS on p0 and p7 loses to the 40-fin pull-ups once the header is not starved: the
ring keeps running at band 20 and 31, code 511, at every corner (benches/ring_start.sp, hold swing 0.41 to 0.56
V). After release the ring oscillates from equal pair levels at every corner and point tried, so the latch case
doesn't occur, but en does not hold the ring still at high current. Not fixed yet.

## Sampler: decisions stuck inside the tile (fix, first step)
In the tile, p0 - p4 runs from -0.70 V to 0 in the first half of the pulse and reaches only about +0.4 V in the
second, because the ring holds p0 near 0.44 V. The gm pair's tail is a switch, so each side's current follows its
gate's absolute level, and p4, which opens the pulse at vdd, outweighed the rest: the null sat near -8.6 ps and
dec never changed at the phases the tile settles to. With always-on input gates the pair also kept integrating
for a few ps after inj fell. The input gates are now matched NMOS-only switches (6 fins, lvt) gated by inj: they
clip both gates near 0.45 V and hold them once inj falls. In the tile (tt, 300 MHz, static codes) dec now reads 1
for an early ring and 0 for a late one, with the null about +2.5 ps late. The sampler's own bench, whose
rail-to-rail sines have no short, now reads +5.72 ps, so it no longer stands for what the sampler sees; the
loop bench takes each seed's deviation from the seeds' mean null, not the bench's null itself.

## Sampler offset bench: floating gates after the switch change
With the inj-gated input switches, the gm pair's gates float at the operating point, and some seeds' runs stopped
with "Timestep too small" at the initial point. The sampler benches now set rshunt=1e10 as the tile's decks do,
and the null search spans ±40 ps in ten steps, because the bench's rail-to-rail sines now put the nominal null
near +5 ps.

## Loop bench: operating points at tt 200 MHz and ff_cold
In CI's first run the deck of I-path seeds 25 to 32 at tt, 200 MHz, and the whole deck at ff_cold stopped on
"Transient op failed" (singular matrix at internal nodes of the seeded pulse generators) with rshunt=1e10. With
rshunt=1e9 the same I-path deck finds its operating point. That is at most 0.7 nA a node, 0.14 mV of droop on a
1 fF dynamic node over 200 ps.

## rx: trim step at the major carry
Code 63 to 64 moved the skew 5 ps the wrong way, because 1-fin bit inverters could not hold the 64-fin switch
gates against the legs' channel charge. The bit inverters are now 1/8 of the switch gates they drive
(benches/rx.sp, all 128 codes monotonic at every corner).

## rx: step spread
A 4-fin fixed output inverter gave end steps 1.8 times the average. The fixed part is now as strong as all the
legs (64 fins), and the range comes from the slow internal edge plus 50 fF.

## rx: operating point at -40 C
Decks holding rx fail their operating point at ff_cold for about one trim code in five (28 of 128), with NaN on
every node; rshunt from 1e9 to 1e15, gmin, KLU, srcsteps and gminsteps don't cure it. The rx and xor2 benches
ramp the supplies from zero with uic. The loop bench does not yet, so its ff_cold points may stop there.

## pulsegen: pulse half as wide
Reading the replica stages single-ended made the pulse 0.12 of T_out, because those outputs rise more slowly
than they fall. Pseudo-differential crossing buffers with 2-fin keepers read each pair at its crossing.

## pulsegen: early smp and stb
Plain buffers put smp and stb 7 to 12 ps ahead of the matching inj edges, because inj's driver is heavily
loaded. The smp and stb paths now copy inj's gate and driver.

## Loop: not settled under the one-LSB acquisition gear
With the gated sampler inputs, the whole loop at tt, 300 MHz (signoff sim) held 16 ring cycles in every reference
cycle and its decisions in the window held both signs (0.625 early), so tracking reached the sampler's null. But
the one-LSB steps of the acquisition gear moved the mean phase 2.4 ps between the window and the four cycles
before it (limit 1 ps), and their limit cycle put the injection-rate spur at -34.3 dBc. The bench reads
locked = 0. The next step is a finer gear for the last cycles before the window. Not fixed yet.

## Mismatch drawn a line, not a transistor
The mismatch copy gave every device line its own 10 mV draw, so a transistor written as six 1-fin lines averaged
to about 4 mV while one 6-fin line kept 10 mV, and the sampler's and rx's seed figures depended on how their
lines were written. benches/mismatch.py now draws once a transistor, keyed on its model, gate, bulk and its
unordered drain and source, so parallel lines share the draw. Under the new rule the sampler's 3-sigma (32 seeds,
schematic, the loop bench in run D of the README) is 5.4 ps at 4.8 GHz and 5.9 ps at 3.2 GHz at tt and up to
10.8 ps at ss_hot, where the old rule gave 1.30 and 1.42 ps at tt. Cancelling that offset in the loop is open (review-l2).

## Loop bench: a point took up to an hour
The whole transistor deck from reset through polarity, acquisition and tracking took 100 to 150 ns of simulated
time, 29 to 44 CPU-minutes alone, and a clean-clone `make test` ran 91 minutes. The loop bench now settles on
the tile's real-number model in Icarus (a second or two for 17,000 reference cycles) and runs ten reference
cycles of the transistor tile from the settled state.

## Loop bench: locked without tracking
A run preset at zero detuning held both decision signs while the code stood still, because the rising
injections read early and the falling ones late. The model shows the same thing before its skew servo has
cancelled the I path's skew. The transistor window now starts 5 LSB off the model's settled level and counts as
locked only with both signs among the rising decisions and among the falling ones separately.

## Transistor window: the ring still speeding up at the first injection
The cosim bridge holds the logic's outputs low at the operating point, so bias and DAC start from zero when the
restored logic drives them. With the first reference edge at 3 ns (schematic, tt, 300 MHz), the ring's period was still 0.5 ps long and
shrinking, and tracking spent the window following it. The first edge now comes at 4 ns.

## Model: correction per injection too weak
With beta 0.45 (from the locking range at tt) the model settled 11 LSB away from where the transistor window's
decisions balanced, so a window meant to start 5 LSB off walked 16 LSB (schematic, tt, 300 MHz, eight seeds). The walk showed
the transistor ring's offset moving 0.55 ps an LSB, which is beta near 1, and the decisions turning about 2.5 ps
later than the worst seed's deviation alone. With beta 1 and a 2.5 ps tile null the window walked about 9 LSB,
so a 4 LSB gap remains. Both are tt estimates until the model bench measures the correction and the null at
each corner.

## ring: en does not hold at high current (attempt 1, not kept)
en low switched the headers' gates from ictl to vdd (a 4-fin transmission gate and a 2-fin pull-up on a new
gate node), so the holds fought nothing. make ring-start-CORNER then held the ring still at band 0 code 0,
band 20 and band 31 code 511 and restarted it at every corner. But on release the header gates' charge lifted
ictl by about 22 mV for 2 ns, and the ring bench, which times p0's rises 2 to 6 right after release, read fmax
4.7 % low at tt (the settled frequency moved 0.02 %). The change was not kept. The next attempt is a series
switch in each header's supply path with the gates left on ictl, and a matching change in pulsegen's replica.

## Loop model: the rx trim taken as a straight line
The settling run took the trim's gain from codes 64 and 80 of the worst I-path seed and extrapolated it. The trim
is steeper at its ends, so at ff_cold the model's servo ran into code 127 while the transistor trim reaches
-5.8 ps there (seed 4, 4.8 GHz), and at tt 200 MHz the model's trim 27 left the transistor window's rising and
falling injections 7.5 ps apart (spur_half -27.1 dBc). The model now takes the worst seed's skew at codes 0, 32,
64, 96 and 127. Measured at the injection instants (seed 4, 4.8 GHz) the trim spans 39.8 ps at tt, 64.2 ps at
ss_hot and 26.5 ps at ff_cold, so ±11 ps holds at 4.8 GHz. At rx's own output the step reaches 0.64 ps at
ss_hot (budget 0.4 ps), and with mismatch the step at the major carry (63 to 64) goes 1.2 to 2.3 ps the wrong
way at the injection instants, because the 64-fin bit-6 leg carries one 10 mV draw like a 1-fin leg. Both stay
open (rx-trim).

## ring: en does not hold at high current (fixed)
With en low, two 20-fin NMOS in each stage now pull the header node of the held sides (p0's and p7's) to ground,
so the pull-ups that fought the holds get no current while every header gate stays on ictl. Every side carries
the same device, off, and so do pulsegen's replicas. ring-start at tt, ss_hot, ff_cold and both crossings held
the ring with p0 at 54 mV or less and started it; the ring bench's band ends moved 0.37 % or less (schematic).
15 fins left p0 at 89 mV at ss_hot band 31.

## ring: series switch in the pull-up supply (attempt 2, not kept)
A 60-fin lvt PMOS between each header and its inverter and keeper held the ring but slowed it at tt: band 31
code 511 ran at 7.91 GHz against 9.24, and band 0 code 0 at 1.765 against 1.852 (schematic). A switch small
against the header's own resistance was out of reach, so the supply path was left alone.

## Locking range over corners (fixed at 4.8 GHz)
With one transmission gate the range at 4.8 GHz runs from below +0.74 % at ss_hot to above +1.5 % at ff_cold
(make il-range-CORNER, schematic). The gate's conductance at the crossing spreads 2.15 times from ss_hot to
ff_cold, while the ring's drive at a fixed frequency moves far less, and 4.8 GHz sits on the same coarse step at
every corner, so switching segments with the band can't tell the corners apart. The IL range deck also needed
rshunt to find its operating point at ff_cold. Beta below comes from a short script on the model bench's own
functions (placement, DAC and injection run), which reads a little above the whole bench (0.79 against 0.68 at
tt, 4.8 GHz); the single gate read 0.49 (ss_hot, 4.8 GHz), 1.04 (ff_cold, 4.8 GHz) and 1.14 (tt, 3.2 GHz).
1. One transmission gate of 16 and 16 fins between two 400 Ω resistors: beta 0.56 to 1.30. The resistors' rs
   spread moves beta the same way as the devices (both weak at ss_hot), and a fixed conductance corrects 1.3 to
   2.1 times as much at 3.2 GHz as at 4.8. Not kept.
2. An always-on gate and two NMOS segments enabled by plain inverters on ictl: 0.67 to 0.71 except ff_cold at
   3.2 GHz (1.00). A third segment was added.
3. Four segments at their first sizes: 0.60 to 1.05, then resized (0.70 to 0.91 by the script).
4. Plain inverters as the comparators moved their trip points by −23 mV at ss_hot and +18 mV at ff_cold, which
   left ff_cold, 4.8 GHz 5 to 8 mV from a trip. Each comparator is now a copy of the ring's header on ictl
   against an NMOS held on, which moves +8 to +15 mV with the corner.
5. With rshunt 1e10 the IL range deck found no operating point at ff_cold, 3.2 GHz (band 8, code 258); it takes
   1e9 as the tile's decks do. A second, squaring inverter in each segment's enable left the deck at ff_cold,
   4.8 GHz (band 17, code 261) without a transient operating point even then, and was removed.
6. Rejected from DC sweeps or by hand: an NMOS switch biased from a replica spreads 3.7 to 5.5 µS/µA and has no
   gate headroom at 0.665 V; a PMOS switch gated by ictl is subthreshold at mid-supply; a switch of the sram
   flavour is flat over the three corners but five times weaker at ss_cold; a series capacitor adds a fixed delay
   to each injection, which offsets the lock point.

The switch in the tree is four resistor-limited segments, one always on and three switched in by comparators on
ictl as the ring is driven harder (analog/ring.sp). The model bench read beta 0.60 to 0.82 over the six points
(doc/design_review.rst, R1), and the locking range at 4.8 GHz is at least ±0.8 % at every corner. At 3.2 GHz
ff_cold's slow side is not: it locked at −0.506 % and missed at −0.806 % (make il-range-3g2-ff_cold and one point,
commit 67ae696, schematic), where tt held −1.006 % and ss_hot −0.798 %. The model bench's fit puts the same side at
0.83 % there, so the locking runs and the fit differ by a few tenths of a percent, as beta does (the model bench
note below). At ff_cold, 3.2 GHz ictl sits above the top comparator's trip point, so the fixed segment is the
only one on; the next step is a stronger fixed segment or a top trip point that this point reaches.

## rx at -40 C: a floating stack node
In rx's input stage the node between the two stacked NMOS floated whenever the input was low, and a deck of rx,
xor2 and outbuf failed its operating point with NaN at 39 of 128 trim codes at ff_cold. The lower device's gate
now goes to vdd, so the node is held to vss; 2 codes of 128 still fail, and the I-path seed decks still stop at
2 ps steps at ff_cold with the fixed rx. Removing the pulse generators or using one seed also made them pass,
and turning off the kit's gate tunnelling let the operating point through but not the 2 ps run, so the rest
looks numerical. Open (rx-trim).

## rx: trim step at ss_hot (three attempts)
The step must stay under 0.4 ps everywhere while the span at the injection instants keeps ±11 ps at ff_cold.
1. The rx as it was: 0.64 ps at ss_hot, 23.8 ps span at ff_cold's output.
2. The ideal 50 fF load replaced by two 360-fin MOS capacitors, whose charge follows the device corner: 0.515 ps
   at ss_hot with ±11.6 ps at ff_cold, but the ff_cold I-path seed deck for seeds 25 to 32 then failed its
   operating point. Reverted.
3. A larger fixed stage (96 fins) and 900-fin capacitors: 0.463 ps at ss_hot and 22.9 ps at ff_cold, but
   23.6 µW at ff_cold, over the 20 µW budget. Not kept.
The span at ss_hot is 2.1 to 2.6 times the span at ff_cold and the largest step 1.2 to 1.3 times the mean, so
about 0.43 ps is the best this trim reaches. Under mismatch the 63 to 64 step went the wrong way for 2 of the 8
worst seeds at ss_hot; a unary upper segment of 16-fin legs would cut the spread only about fourfold. Open.

## Sampler offset trim (three tries)
1. Integrator capacitors switched at their bottom plates: only 7 ps of reach at tt.
2. Banks on the comparator's nodes: not monotonic (31 to 32 moved 3.75 ps the wrong way), because floating
   plates went below vss and each bit net's wire load outweighed its small capacitor.
3. Kept: capacitors that stay on the integrators, their bottom plates stepped by NANDs of the bit and an
   inj/stb window. With 1-fin NANDs the steps were incomplete at the strobe (+1.1 ps at 31 to 32); with sized
   gates every carry steps −0.38 ps at tt.

## Sampler: residual offset after calibration (open)
After the start-up calibration the 32 seeds' residual 3-sigma is 1.79 ps at tt, 2.63 at ss_hot and 1.16 at
ff_cold against 1.5 ps (benches/sampler_offset.py, schematic, ideal ring phases at 4.8 GHz), from 5.4 and 10.8
uncalibrated. With cal high both gm gates see the same rising p0, so the gm pair's and the track switches'
mismatch weigh differently than in normal operation, and at tt the residual follows the found code (−0.065 ps a
code). The ss_hot step reaches 1.13 ps in the upper codes; a smaller unit would leave ff_cold short of reach.
One seed at ff_cold found no operating point at rshunt 1e10 with cal high; the offset decks run at 1e9 as the
loop bench's do.

## Sampler bench: first injection far from the null
Starting the bench 13 ps from the null moved the null about 2 ps and lost the decision time, and at ss_cold the
integrators kept ±0.56 mV from the previous integration. The bench now presets 5 ps away.

## Noise budget: bias and DAC noise on ictl (open)
The model bench's budget gave 8.9 to 12.1 ps at 4.8 GHz against 4 ps (run G, model, from schematic fits). The
noise of bias and idac on ictl, about 70 nV/√Hz up to the decoupling pole, moves the ring at about 40 GHz a volt,
and injection leaves that as white frequency noise at the output; at tt, 10 MHz, 88 % of ictl's noise came from
the bias mirror and 10 % from idac's reference device. Scaling the bias current 8, 16 and 32 times without a
filter gave 4.5, 3.4 and 2.6 ps for the bias and DAC part at tt (a noise deck with the model's loop on run G's
fits), too little margin for its power, so it was not kept. A low-pass of 20 MΩ and 0.5 pF, then 1 MΩ and 5 pF,
from a reference diode in the bias to idac's mirrors gave about 1.6 ps, but the benches' 1 GΩ shunts then pulled
iref 6 mV and 0.45 mV below the diode, and at 1 MΩ the ring ran 1.4 % slow in the model bench. At 100 kΩ and 5 pF
(0.06 mV) the model bench read 1.88, 1.53 and 1.64 ps at tt, ss_hot and ff_cold, 300 MHz, in development runs,
and 1.90 ps at tt in a fresh-clone run of this round. That bias was taken out again before landing: at ff_cold
its operating point failed with a NaN in 3 of the ring bench's 28 runs (band 0 code 0, band 31 code 511 and
band 24 code 0; the bench's retry from ngspice's own operating point recovered them, but the error stays in its
output) and in an I-path deck of the loop bench, which then stopped. The cause is not found. The design is in
the history (the commit that added benches/noise_start.sp), for the next round. Its start-up bypass took 32
fins: 4 fins settled ictl slowly, and 16 left only 1.46 times the settling before release at ss_cold.

## Loop bench: an empty bias filter in the transistor window
With the logic's outputs low at the operating point, the filtered iref started at 0 V and reached 52 mV 4 ns
after bias_en rose (ictl 0.594 V against 0.257 V). With that bias the whole deck held the bias on from the
operating point, the state that the sequencer's bias-settle state reaches.

## Codes bench: band steps kick the ring (fixed)
A band step between 15 and 16 moved ck0 by −105 ps one way and +88 ps the other, and left 73 to 80 ps high
pulses on the phase outputs at tt against a 75.7 ps limit (run G: 39 runts at tt, 34 at ss_cold, 24 at ff_hot,
none at ss_hot). The capacitor switches acted within 50 to 65 ps, while the coarse current reached the ring only
as idac's ictl settled (0.3 ns and a slower tail), so from band 16 to 15 the ring ran 20 % fast for a few cycles.
The capacitor bits stepped alone moved ck0 by only 15 ps, so their charge was not the cause. A 450 ps gate filter
matched the fixed-code band step at tt best (−11 ps) but left a hand-over 44 to 52 ps off at tt and a 72.9 ps
pulse (limit 76.9) at ff_cold. Splitting each capacitor in two behind 150 and 800 ps filters added floating-plate
load that slowed band 15 by 2.3 %, which would take ff_cold's overlap below 10 %. Neither was kept. A 250 ps
filter on each switch gate is in the tree: no runts at any corner or crossing in development runs of the codes
bench, and hand-over kicks of up to 19 ps at tt and 46 ps at ff_cold (open, codes-handover).

## Codes bench: change placement
Changes one sixteenth of a ring cycle apart bunched the DAC carries, leaving a third of the cycle unvisited;
three sixteenths without correction left up to two thirds at ss_cold. They now go three sixteenths plus the
measured mean carry hit apart, which leaves at most 0.12 of a cycle. Park toggles a sixteenth of a divided period
apart left a quarter of the divider cycle untested, because the hits stretch the divided period; a twelfth
covers it. A band's period read 0.6 ns after a band step was 3 % off, so each band is held 2 ns and fitted over
the last 1 ns.

## Stops at ff_cold: NaN from bare nodes
Every "Timestep too small" at ff_cold that was traced with ngdebug was a NaN filling the solution. The node that
ngspice names is only the first node of the matrix (xrxi0.mid in the I-path decks, band0 in the codes deck,
ck_ref in the whole deck), so the earlier blame on rx's input stage was wrong. Each time the trigger was a node
with no capacitance of its own, kicked beyond the rails through a gate-drain overlap by a fast edge. In the
I-path decks pulsegen's stb inverter drove nothing: 1 fF on smp and stb, as the sampler's gates in the assembly,
lets all five decks run at 2 ps. In the codes bench the dummy phase buffers drove nothing: they now carry a
phase output's 10 fF in the assembly and in every deck, and the bench runs under trap. In the whole deck rx's
trim bits drove the leg switches directly: local buffers moved the stop from 64 ps to 1.73 ns, and to 4.25 ns
with the dummies loaded, where dec sits above the rail and div16's q nodes fall together (open). Tried and not
kept: the wire load alone on smp and stb (two of four seed groups still stopped), 2 fF on pulsegen's tm, KLU,
xmu 0.4, and gear (stopped at 0.99 ns).

With those loads the stop came at the first injection (4.26 ns at 200 MHz, trim 96). A run saving every node
showed dec rising from 0 to 0.59 V and pol falling from 0.77 V in one 3 ps step. Both leave the sampler through
2-fin inverters into the co-simulation bridge, which has no input capacitance, where on the chip each drives a
flip-flop of the logic over a wire. Those nets and the divider's state bits (into the logic's synchroniser) now
carry the wire load in the assembly and a flip-flop's D pin (0.56 fF, DFFHQNx1) in the whole deck, and ck_ref a
clock buffer's input (0.54 fF, BUFx4). A test checks that every driven net of the blocks and of the whole deck
has a capacitor. The loop bench at ff_cold, 300 MHz then ran clean at 3 ps and was judged, but at 200 MHz the
whole deck still stopped at 3 ps at 29.15 ns, as the sampler's strobe rose after the sixth injection. No node
was past a rail by more than 0.15 V at the last accepted point, and the sampler alone, driven by the saved
waveforms, ran through, so we did not find a node to blame. At ff_cold the whole deck and the balance run now
take at most 2 ps at their first attempt, which got the same deck past that point; elsewhere 3 ps ran clean in
20 ns scratch decks at tt and ss_hot, and 2 ps would cost 1.45 to 1.6 times the CPU there. The balance deck
carries the same loads on ck_ref, dec, pol and the state bits. `signoff sim signoff/sourcelock.toml loop
--corner ff_cold --at fref=2e8 -j 1` on commit bef6812 then ran without a stop or repeat and was judged (locked 0,
phase_err_ps 47.088, 3707 CPU-seconds), as was the 300 MHz point at 3 ps on commit 108c2d4 (locked 0,
phase_err_ps 21.037, 2417 CPU-seconds). Both miss lock for the sampler's null, not for the simulator.

## rx deck at -40 C: operating point
benches/rx_cold.sp failed its operating point with a NaN at one trim code in 128. A bare chain of two inverters
fails or passes on its fin counts alone, and passes with igcmod, gidlmod or rdsmod changed in a scratch copy of
the model card, so this one is numerical. The deck now sets rshunt as every other -40 C deck does, and all 128
codes pass.

## Loop at tt 200 MHz: the calibrated sampler's null out of the window's reach (open)
With the sampler calibrated, the loop bench at tt (run F, commit 3430b66, before the capacitor steps and the park
gate) locked at 300 MHz with the ring 3.3 ps off its null (phase_err_ps 3.3) but not at 200 MHz: there the
decisions read late from -3 to -8 ps while the code walked 16 LSB in the window, so the tile's null at 3.2 GHz
sits below -8 ps, where the model took 3.7 ps (the sampler bench's null with ideal ring phases plus the 2.5 ps
estimate from a tt 300 MHz window of the uncalibrated sampler). At 300 MHz the decisions balanced near -3 ps
against the model's 1.1 ps. The null of the integrated p0 - p4 in the tile, with the ring's short shaping both
nodes, has to be measured at each corner and reference (sampler-null) before the window can start near it.

This round the loop bench measures the null in the tile (the balance run, doc/loop.md). It sits 4.1 ps (tt,
4.8 GHz), 18.2 ps (tt, 3.2 GHz) and 7.2 ps (ss_hot, 3.2 GHz) early of zero correction, and 54 ps with another
seed pair at tt 3.2 GHz, where the sampler bench gives a 3-sigma of 2 ps. With the window started from it, tt
200 MHz still does not lock (32 seeds): the falling decisions turn at code 287 to 288, but the rising ones read
early in all ten cycles, because the two kinds of injection meet the ring about 7 ps apart at the model's settled
trim. The balance run has no receivers, so the model's trim comes from the I-path decks alone, and beta 1.22
carries the skew into the ring 1.28 times.

The balance run now holds both receivers and the XOR and reads the two kinds of injection apart (doc/loop.md).
The 32-seed run at tt, 200 MHz (commit 313fb09, schematic) showed no rise/fall difference in the tile's null
(0.1 ps), but the I-path decks' skew 1.2 ps off the tile's own, likely from loads those decks lack (the ck_ref
buffer on ri). The model took the tile's skew, settled at trim 45 rather than 42, and the window locked with both
signs on each edge: phase_err_ps 13.48 (at the pinned crossing), spur_half_dbc −37.7, step_err_pct 6.6. This is
one run at one point, so it is not shown that the trim alone made the window lock, and spur_inj_dbc stays at
−23.0 dBc (run J −22.4). Three attempts at this point are now recorded (the sampler bench's null, the balance
run's null, the balance run through the reference path). Open for spur_inj.

## Loop bench: balance sweep too short
A sweep to −0.11 periods in 12 steps at tt 200 MHz with worst seeds 6 and 5 read late everywhere down to −3 ps.
It now reaches −0.18 periods in 15 steps; the turn was at −16.7 ps.

## Loop bench: cheaper sampler seeds (not kept)
Operating-point nodesets for the sampler runs (about 40 % of each run) left a probe at 1273 Newton iterations
against 1271, because each run's otrim and ring phase differ. Sampler seeds at 4 ps steps cost about 20 % less,
but seed 4's otrim moved from 29 to 30 and nulls by up to 0.2 ps. Neither was kept, and a loop point still
costs 35 to 41 CPU-minutes (bench-time).

## Logic: tracking step sized for the bandwidth lost lock in the temperature ramp
With the step taken from the reach (about 15/1024 LSB at the chip model's beta 0.45) the loop slewed about 15 kHz
a decision, where the logic bench's ramp (0.24 %/µs) needs about 19 kHz. The ramp scenario lost lock 6 times
and the ring strayed 52 ps. Sixteen cycles of agreeing decisions now double the step, up to four times, until a
decision disagrees; the ramp then passed with 2.55 ps worst offset and no loss of lock. The bandwidth rows use
the base step.

## Loop bench: the restored wrapper left new registers unknown
The whole deck never resets the logic: the co-simulation wrapper restores the registers that a settled run
holds. The tracking step's reach and the slew boost added registers that the restore did not set, so the
tracker's level went unknown on the first decision and the code left the DAC as 0 (a first fresh-clone run of
this round at tt 200 MHz: code 297 then 0, 17 and 18 ring cycles a reference cycle). The restore now sets them,
and tests/test_loop_control.py runs the wrapper from a preset and fails on an unknown code.

## Loop bench: phase error read inside the short
The loop bench read the phase error at p0's crossing nearest each pulse centre, which the injection switch holds
near mid-supply. The free-running crossings that the phase outputs carry lie about 14 ps later at tt, 300 MHz:
re-reading the whole decks of two finished runs on commit 2108d85 (schematic) gave 13.83 ps in place of 4.14
(loop bench) and 13.52 ps in place of 4.32 (skew bench). The bench now reads the free-running crossings between
injections, carried to each pulse centre, and notes the pinned crossing for comparison.

## Lock-time fault: the first slip stopped the bench
idac's Npm (the PMOS copy of the DAC reference) drawn at one fin cut the DAC gain about four times and failed
lock_time at 200 MHz at all three corners (10.34, 10.65 and 10.43 µs, model bench, schematic fits), but two
300 MHz points stopped rather than printing. At ss_hot no band reached 4.8 GHz within the DAC at gain select 1
(band 20 needed code 527.5), and at tt the frequency deck at band 23, code 256 never started (model-op). A stopped
bench is no catch, so it was not kept. Moving the fixed reference leg to the step-2 node cuts the gain only below
band 16 and leaves the 300 MHz points running.

## Logic: a calibration out of reach passed silently
A sampler offset beyond the trim's ±15.75 ps ended the SAR at code 0 or 63, cal_done rose and lock followed with
the rest of the offset tracked in, and no status bit said so. A rail code alone can't tell it, because code 0 is
also right for an offset within one step of the trim's end (the bench's −15.5 ps case). After the SAR the logic
now holds the code found and its neighbour for four cycles each; sixteen decisions of one sign mean the offset is
out of reach. Status bit 5 is then set and the calibration retried after 1024 cycles, up to three times (logic
bench scenario saturated, model).

## Loop bench: sampler seeds as copies in one deck (not kept)
The 32 calibrated sampler seeds were run four to a deck, every copy at its own SAR code in lock-step and each
transient started from nodesets of the seed's own operating point. Codes and nulls matched the one-run-a-seed
bench at tt, ss_hot and ff_cold, 4.8 GHz, but the CPU fell only 8 to 18 % (631 to 585 s at tt). Eight copies a deck
cost 41 % more, because a joint operating point needs far more gmin stepping, and ngspice's start-up (0.03 s) was
never the cost: the nine transients a seed remain, about 1.5 s each. The change was not kept, as it adds a
lock-step deck builder for a saving of about a minute a loop point and was not run at 3.2 GHz.

## Step response: model and transistors apart (open)
Row step_agree asks the model and the transistors to answer a 10 ps reference step within 20 %.
1. Run G took the model's beta from a tt estimate (1.0): 22.2 % at ss_hot, 300 MHz.
2. Run J took beta from the balance run at each corner and read the transistors' ring before each injection, as
   the model does: 20.2 % at tt and 40.3 % at ss_hot, 300 MHz.
3. The window took its step in the acquisition gear (one LSB a decision) and the model in the tracking gear, so
   after the step the transistors' code walked and the model's stood still. The window's logic now goes to the
   tracking gear on the edge after the window. At ss_hot, 300 MHz (commit fb6deda, schematic, development run)
   the step error stayed at 40.1 %: the transistors read 0.72, 1.07 and 1.31 of the step over the compared
   injections against the model's 0.54, 0.83 and 0.91. The window's code was still climbing about 2 LSB a cycle
   before the step (159 to 167 over its last five cycles), and the baseline, a line through the injections
   before the step, carries that drift on after the tracking gear has stopped the code. The next step is a few
   cycles in the tracking gear before the step, with the baseline taken over them alone.


## Run cost: KLU for every deck (not kept)
ngspice's KLU found the operating point of an I-path deck of eight seeds in 7 s where the default solver took
165 s of gmin stepping (tt, 4.8 GHz, seeds 17 to 24), and it cut the whole deck's CPU by 7 % at tt, 300 MHz with
ck0's crossings within 0.002 ps of the default solver's. Set for every deck through sign-off's spice options, it
found no operating point for the sampler's offset decks at ff_cold, 200 MHz (singular matrix at a device's
thermal node, then gmin and source stepping failed). Only the I-path decks take KLU now, and one it stops runs
again with the default solver.

## Run cost: larger steps in the balance run (not kept)
At tt, 300 MHz the balance run took 10035 time points at 3 ps steps, nearly all of them set by the step limit.
At 4 ps it took 7575 and 18 % less CPU with the same decisions, but p0's crossings moved by up to 14 ps over the
29 ns run, so the ring's period at these steps still depends on the step by about 0.05 %, more than one DAC LSB.
At 5 ps the run stopped on "Timestep too small" at the first injection, and so did the ff_cold, 200 MHz balance run
at 4.5 ps, which would have kept 69 steps a ring period at 3.2 GHz. The step stays at 3 ps.

## Run cost: ff_cold at 3 ps (not kept)
A ff_cold, 200 MHz loop point with the whole deck and balance run at 3 ps (development run on commit 3cd014c,
schematic) ran clean and took 2592 CPU-seconds, about two thirds of its cost at 2 ps, but its window read
dac_right false (locked 0) where run K's at 2 ps locked, with the tile's null 45 ps from zero correction (M6).
A stop at 3 ps would void the point, and the M7 runs had one at the sixth injection, so ff_cold keeps 2 ps.
The ff_cold, 300 MHz balance run of run L, rerun alone at 3 ps, stopped on "Timestep too small" at its first
injection (1.005 ns, node band0), and so did run M's with 1 fF on each band line, so the band lines' load is not
the cause. The step collapses to 4e-24 s there, a Newton failure rather than a breakpoint (the reference edges lie
at 0.79 and 1.62 ns).

## Logic: calibration after the search waited too little
With the calibration moved after the band search, with the ring locked at the code found, the logic bench's
calibration and saturated scenarios still gave up 3 µs after reset, while the calibration now ends about 4.5 µs
after it: 8 failures on the first run. They wait up to 10 µs now (failures 0, reset_unknowns 0).

## Co-simulated calibration: not finished (open)
`make sampler-cal-cosim` runs the tile's core and reference path with sampler seed 1 and the whole logic through
d_cosim, from manual mode at the quick preset's codes, to set the chip's own calibration code against the offset
bench's (29 at tt). At 3 ps steps the tile costs about 15 CPU-seconds a nanosecond, and the run had not reached
the end of its SAR after 2 h 18 min of CPU, so it was stopped. A shorter wait for the ring in manual mode or a
lower reference would cut it.

## Run cost: I-path decks cut too short
The I-path decks were shortened to end 0.3 ns after I's falling edge, which kept both pulses at tt, 4.8 GHz with
the skews unchanged to 0.001 ps. At ss_hot the pulse after the falling edge rose 0.25 ns after it and ended after
the run did, so both ss_hot loop points of a CI run stopped on "no injection on one of I's edges" and the run was
stopped. The decks again end 0.45 ns after the edge, and start 0.2 ns sooner than before, which saves about a
sixth of their transient.

## Segmented injection switch in the loop (open)
Run L (commit 2b78af6, schematic) is the first loop run with the segmented switch. The model bench holds beta at
0.60 to 0.82 over the six points, but the balance runs in the tile read 0.90, 1.06, 0.84, 0.79, 0.90 and 0.88 (tt,
ss_hot, ff_cold at 4.8 and 3.2 GHz), and the nominal null stays 4 to 23 ps early of zero correction. At tt,
200 MHz, where the tile's beta is 1.06, the window's corrections had the wrong sign (locked 0, spur_inj
−23.6 dBc), and at ff_cold, 300 MHz the window's offsets jumped by about 12 ps between cycles (spur_half
−19.1 dBc, step_err 314 %). Run K's single gate locked at all six points and met spur_half, but missed spur_inj
by more at ff_cold (−14.7 and −15.2 dBc against −26.7 and −24.8). The model bench's injection run and the tile
differ in the segments' state and in the pulse the tile's own receivers and XOR make, so the next step is to read
ictl and the segments' enables in the balance run, and then the sampler's share of the pulse (section 2 of the
injection-strength issue).

Run L's tt, 200 MHz balance deck, run again for its first 12 ns with more nodes saved, had ictl at 0.293 V, so
only the first switched segment was on besides the fixed one. Its gate and the fixed segment's PMOS gate follow
inj by 4.4 to 5 ps at both edges, and inj is 77 ps wide. The zero of the correction lies 26 ps after the pulse
centre there, so the segments' gate delay is not what moves it. The zero trails the centre by 0.07 to 0.09 of a
period at 4.8 GHz and by 0.06 to 0.11 at 3.2 GHz, while the decisions turn 6 to 13 ps after it. The injection spur
follows from that gap (doc/loop.md, "The null sets the injection spur"). One way to move the null by a share of
the period is a sampler input that mixes in the stage before p0 (p7 and p3 cross an eighth of a period earlier
than p0 and p4). A fixed mix that takes 0.044 of a period would leave the six nulls within about 8 ps, not the
3.7 ps that spur_inj needs at 4.8 GHz, so the mix or the window would have to follow the corner as well.

## Run cost: a shorter pre-roll for the sampler seeds (not kept)
The sampler offset decks run 250 ps from the operating point before the pulse. At 150 ps the 32 seeds took 17 %
and 14 % less CPU (tt and ss_hot, 4.8 GHz, run L's netlists) and every calibration code stayed the same, but at
ss_hot every null moved by about 0.47 ps and the worst seed changed from 5 to 16, so something in the sampler is
still settling at 150 ps. The pre-roll stays at 250 ps.

## Loop bench: the DAC's sign read inside the short
The window's check that a higher code makes the ring earlier read the crossing nearest each pulse centre, which
the short holds. At tt, 200 MHz in run L, where the tile's beta is 1.06, those crossings sat 4.1 to 4.8 ps early
whatever the code (317 to 326), so dac_right read false and the point counted as not locked, while the
free-running crossings between injections moved from 1.7 to 8.9 ps late as the code fell. The check now reads the
free-running phase of each cycle, as the phase error does (M2), and the pinned reading stays in the notes. Read
again from run L's waveforms, every point's window gives dac_right true that way, and tt, 200 MHz locks.

## Model bench: injections placed on the target period (not kept)
To run the injection deck beside the kick deck, its injections were placed on 1/(16 f_ref) rather than on the
period that the kicks measure, 0.35 % apart at tt, 300 MHz (4.8 against 4.817 GHz). The fitted beta moved from
0.68 to 0.79 and beta_fall from 0.71 to 0.87, with the locking range within 0.01 % and lock_us unchanged
(development run of commit ba8bbbc with that change, schematic). So 24 injections at random phases fix beta to
only about 15 %, which matters next to the tile's balance runs (0.90 at the same point, review-m6). The
injections again wait for the kicks, and only the path and bias-point noise runs go beside them, so the figures
are the same as run L's.

## Injection's zero correction: moved with a share of the short on the next stage (development runs, open)
The zero of the correction trails the pulse centre by 0.07 to 0.11 of a period, so a ring at zero correction
carries that as phase error, and a ring at the sampler's turn carries the gap as spur_inj (doc/loop.md). Run M's
balance decks (commit 22a6037) were run again with analog/ring.sp's injection segments edited in a copy of the
netlist. Each injection leaves the ring at the phase it met plus its correction, so zero correction lies where
the two meet:

| short | tt 4.8 GHz | tt 3.2 GHz | ss_hot 4.8 GHz | ss_hot 3.2 GHz | ff_cold 4.8 GHz | ff_cold 3.2 GHz |
|---|---|---|---|---|---|---|
| p0 to p4 (the tree) | +13.8 | +26.0 | +14.8 | +18.7 | +17.7 | +34.3 |
| p7 to p3, the stage before | about +39 | about +66 | | | | |
| half p0 to p4, half p1 to p5 | about −8 | about −10 | | | | |
| three quarters p0 to p4, a quarter p1 to p5 | −1.4 | +1.5 | +1.1 | −4.9 | +0.7 | +12.8 |

Zero correction in ps, late positive. Each share keeps the segment's conductance, its resistors scaled and its
switch's fins split. Moving the whole short a stage back moved the zero by an eighth of a period at both
frequencies, as expected. With a quarter of it on the next stage the zero lies within 5 ps of the centre at five
points and at +12.8 ps at ff_cold, 200 MHz, where only the fixed segment is on. The sampler, untouched, read early
over every phase swept at five points (up to +1 to +8 ps, the sweeps' first) and turned near +12 ps at ff_cold,
200 MHz, so it turns late of the new zero and needs its own share of p1 and p5 to turn at the centre. A try that gave its track switches a 2-fin copy from p1 and p5
tied p0 to p1 (and p4 to p5) through the gm gates during every pulse, which changed the injection as well, so
those runs say nothing of the sampler alone: the share has to be a gm pair of its own, summing into the
integrators. None of these runs changes a file in the tree. Beta and the worst sampler seeds were run with the
shared short later, at the doubled wire load (section "Doubled wire loads: phase_error and spur_inj at 4.8 GHz").

## Doubled wire loads: phase_error and spur_inj at 4.8 GHz (three recorded attempts, open)
With every local net's wire load doubled (cw 0.3 fF, signoff/wires.toml) the loop at 300 MHz misses phase_error
and spur_inj at tt and ss_cold. Each attempt below was first run as the loop bench's balance run alone, through
benches/loop.py's own functions (the preset, the I-path decks of one seed with its trim curve, one sampler seed
calibrated by benches/sampler_offset.py, then free_running, balance_run and tile_fit), under `benches/ngrun
--param cw=0.3e-15 --param fref=3e8`. Every run is on the schematic at commit 9246487, with the attempt's edit in a
copy of the tree. Only the first attempt went on to `signoff sim signoff/wires.toml loop`. None is kept, so no
circuit file changes.

The tree itself, run the same way, shows where the doubled load acts. Zero correction stays where it was and the
sampler's turn moves early:

| balance run (schematic, commit 9246487) | beta | zero correction (ps) | turn (ps) |
|---|---|---|---|
| tt, 0.15 fF, I-path seed 20, sampler seed 5 | 0.878 | +14.06 | +7.34 |
| tt, 0.3 fF, same seeds | 0.835 | +14.15 | +5.71 |
| ss_cold, 0.15 fF, same seeds | 0.823 | +13.69 | +8.73 |
| ss_cold, 0.3 fF, same seeds | 0.719 | +13.52 | +2.93 |
| ss_cold, 0.3 fF, I-path seed 4, sampler seed 32 (the loop bench's worst there) | 0.763 | +12.39 | +14.67 rising, +19.36 falling |

Phases are late positive, from the pulse centre. Sampler seed 32 turns about 14 ps later in the tile than seed 5,
where the sampler bench puts their calibrated nulls 6.6 ps apart (+6.67 and +0.03 ps). The sampler bench's null
runs have no short on p0 and p4, while in the tile the short holds them together through the integration, so the
tile reads a seed's offset as a larger phase. At ss_cold that seed, and not the trail of zero correction, sets
where the loop sits.

The shares below keep each segment's resistance split between switch and resistors as in the tree (45 % in the
switch of the always-on segment, 40 % in the others), with the fins rounded and the resistors taking up the
rounding. Every pair carries an off copy of each share it does not carry live, so all pairs see the same load.

| share on p0 to p4, on p1 to p5 (of the tree's segment) | tt beta | tt zero | tt turn | ss_cold beta | ss_cold zero | ss_cold turn |
|---|---|---|---|---|---|---|
| 1, 0 (the tree) | 0.835 | +14.15 | +5.71 | 0.719 | +13.52 | +2.93 |
| 3/4, 1/4 (the development runs' split) | 0.423 | −1.44 | +5.07 | 0.456 | +1.04 | +2.07 |
| 7/8, 1/8 | 0.682 | +8.08 | +4.65 | 0.548 | +6.86 | +1.28 |
| 1, 1/3 (attempt 1) | 0.667 | +2.89 | +4.26 | 0.503 | +2.76 | +0.06 |
| 1.3, 0.43 | | | | 0.464 | +4.03 | −2.45 |
| 1.5, 0.5 | | | | 0.546 | +4.63 | −3.39 |

Balance runs with I-path seed 20 and sampler seed 5, 0.3 fF. The share on the next stage moves zero correction
as the development runs found, but it flattens the correction on the early side, so beta falls by a fifth to a
half, and more conductance does not buy it back (ss_cold, last three rows). The copies also slow the ring by
about 6 %, so the preset takes band 22 at tt (20 in the tree) and band 28 at ss_cold (26).

1. A quarter of the short on the next stage. Every segment on p0 to p4 keeps its size, and a third of it goes on
   p1 to p5, a quarter of the new total (resistors of 1970, 5300, 4900 and 2220 rs a side, switches of 2, 1, 1
   and 3 fins). `signoff sim signoff/wires.toml loop --corner tt`: locked 1, phase_err_ps 8.046, spur_inj_dbc
   −33.15, spur_half_dbc −42.94, power_mw 1.0246, window_beta 0.839 (balance run 0.666), step_err_pct 33.46,
   sampler_offset_ps 1.953, with the balance run's turn 1.99 and 1.74 ps late of zero correction. The window's
   code walked from 272 to 265 and back to 271, and the injections in its middle cycles moved the ring by −1.6
   to −2.9 ps, while p0's free-running crossings sat 4.5 ps late of the crossing the short pins. Both reach the
   spur, so the null's own share (about −44 dBc from the balance run's beta and null) is not what limits it. At ss_cold the bench
   stopped in its balance run with the worst seeds (I path 4, sampler 32): every decision on I rising read early
   from −23.14 to +17.11 ps, so no row was measured. Not kept: spur_inj missed at tt, ss_cold unmeasured, and
   beta 20 % and 30 % under the tree's.
2. The share of attempt 1 at 0.43 of each segment, for zero at the centre, and the sampler's own share: one
   1-fin unit from p2 on int_a and one from p6 on int_b beside the six of p0 and p4, each behind its own 1-fin
   track switch and a select that feeds p2 to both sides while cal is high. p2 and p6 are in the sampler for pol
   already, and p2 lags p0 by a quarter period. Balance runs only: tt (I-path seed 4, sampler seed 5) beta
   0.327, zero −3.86 ps, turn −9.64 ps, and at ss_cold (seeds 4 and 32) every decision on I rising read early
   from −10.89 to +16.44 ps. The unit moves the turn about 12 ps at tt, because p2 and p6 stay near the rails
   through the pulse while the short holds p0 and p4 together, and one fin is the smallest unit. Not run in
   signoff sim. Not kept.
3. Attempt 1's ring with the sampler's input path doubled (select gates from 2 to 4 fins, track switches from 6
   to 12), on the guess that the tile turns a mismatch of the two sides' delays into offset, since p0 and p4
   each move fast while their difference is held small. The sampler bench moved seed 32's null only from +6.67
   to +6.23 ps (nominal +2.90 to +2.78). Balance runs only: tt (seeds 4 and 5) beta 0.617, zero +4.79 ps, turn
   +1.44 ps, and at ss_cold (seeds 4 and 32) every decision on I rising read early from −27.62 to +18.34 ps.
   Not run in signoff sim. Not kept.

No attempt met both rows at both corners, so none was run at the main configuration. What is left is the
sampler's offset as the tile reads it, which sets the ss_cold point, and a geometry that moves zero correction
without costing beta.

## spur_half at ff_cold, 300 MHz: the DAC's major carry (open)
In run M (commit 22a6037, schematic) the ff_cold, 300 MHz window walked its code over 252 to 260, and the ring's
phase at the pinned crossing jumped by 10 to 12 ps in cycles 4, 7 and 9, exactly the three whose code crossed
from 255 to 256 or back, where all nine of idac's bits switch. The codes bench reads that carry's phase hit at
26.7 ps at ff_cold. The jumps land on one kind of injection at a time, so they show at half the injection rate
(spur_half −19.1 dBc) and in step_agree (314 %). No other window crossed 255 to 256. The
retimed idac with unary upper bits (review-l1, the quiet-ictl issue) is the fix.


## CI over 60 minutes (three recorded attempts, open)
`.ci/run` on a clean clone with an empty HOME is aimed at 60 minutes on 8 cores. Each attempt below is a whole
run of it, and the figures are the runs' own wall times.
1. The loop bench settled on the whole transistor deck, which took 91 minutes in all. It now settles on the
   tile's real-number model and runs ten reference cycles of the transistor tile (section "Loop bench: a point
   took up to an hour"). Run J took 58.7 minutes. Run K, which added the balance run through the receivers, 2 ps
   steps at ff_cold and the skew bench, took 89.9.
2. The I-path decks took KLU, and every deck through the tile's runner tried a quick operating-point search
   before ngspice's own. Run L took 75.9 minutes. KLU for every deck, larger steps and ff_cold at 3 ps were
   tried and not kept (sections "Run cost").
3. The sampler seeds ran beside the I-path decks, the balance sweep stopped two injections sooner, the codes
   bench ran its two decks at once and the logic bench its scenarios four at a time. Run M took 75.2 minutes
   (benches 56.7, faults 18.2). The sampler seeds as copies in one deck and a shorter pre-roll were tried and not
   kept.
A clean clone of the same tree on another machine of the same kind read the same figures in 45.5 minutes, so the
machines differ by up to a factor of two. The best figure on this machine is run M's 75.2 minutes, so bench-time
stays on the open list with it, and the cheaper sampler calibration and the coarser ff step are the next places
to look (doc/loop.md).

After run N (66.5 minutes, benches 48.8 and faults 17.2) the benches were cut one at a time, each checked at one
corner (doc/loop.md, section "Cuts after run N"). The model bench in three workers and the sampler's trim by
single-code trials kept every figure. The tries below did not.
- 4 ps for the balance and window runs (MAX_STEP, in place of 3 ps), at tt, 300 MHz on the schematic (the loop
  bench of commit 0696c91 with only the step changed and its workers cut to three ngspice runs, `signoff sim
  signoff/sourcelock.toml loop --corner tt --at fref=3e8`). Both runs went through without "Timestep too small",
  and the balance run took 212 CPU-seconds and the window 537, so the point took 1315 CPU-seconds. But the
  figures moved from run N's: phase_error 12.097 to 11.894 ps, spur_inj −34 to −34.25 dBc, spur_half −48.02 to
  −41.18 dBc, step_agree 20.21 to 13.52 %, power 1.0117 to 1.0116 mW. The half-rate spur moving by 7 dB shows
  that the window's spectrum is not settled at 4 ps, so the step stays at 3 ps. The other main corners were not
  run at 4 ps.
- The model fault's six points stay over 8 minutes. Its points wait for the kick run and then the injection run,
  whose deck is placed on the period the kicks measure (about 80 % of a point's wall time at tt), and neither run
  can be split or started early without moving beta and with it lock_time, the fault's row.
- The codes bench was left alone. After its periods run its two decks already run side by side, and a third
  worker would need a third deck, which moves the figures as the split into two did (doc/codes.md).

Run P, the clean-clone `.ci/run` of commit 8f01e43 with both kept cuts, the dither deck in the codes bench and
the window's new reads, took 63.5 minutes (signoff 63.2, of which the faults 13.7 against run N's 17.2). The
benches' CPU fell only from about 390 to 381 CPU-minutes, because the codes bench's third deck added about 4
CPU-minutes at each corner. Three attempts in this round are recorded above (the model bench in workers, the
sampler's trim by trials, 4 ps steps), so bench-time stays on the open list with run P's figure. A loop point
still spends most of its CPU in the window and the balance run at 3 ps, which are the next places to look.

## CI with both configurations: the 75-minute aim (open)
CI now runs `make test` on both configurations, the main one and the doubled-load one (signoff/wires.toml), and
the wire-load issue aims both under 75 minutes on 8 cores. The doubled-load run adds the ring bench at three corners
and the loop bench at three points, about 30 and 100 CPU-minutes, to the main run's 381 CPU-minutes of benches
and its faults.
1. The two `signoff run`s start side by side, so the doubled-load points take the cores that the main run's faults
   and its last points leave idle, and neither run waits for the other. Run Q, a clean-clone `.ci/run` of commit
   7aef91a, started at 20:30 while development runs of the locking range and of the design attempts at the doubled load held
   about five ngspice runs (a sample a minute: five on average beside the CI's fifteen). The kernel schedules
   each session as one group (autogroup), so each of those few runs got a whole core while the CI's fifteen shared
   what was left, at about a quarter of a core each: after 57 minutes only one ring point had finished. From then
   on the other sessions were set to autogroup nice 19. The doubled-load run ended after 82.5 minutes (4952 s in
   its spec check). The main run's loop point at ss_cold, 200 MHz, the longest, had not finished after its bench's
   90 minutes and was stopped, so the main run read SIGNOFF FAIL on that time-out alone; its faults were all
   caught and every other figure equals run P's. `make test` took 108.6 minutes. Run Q is no measurement of this
   attempt on an idle machine, but it shows the risk in it: with both runs at eight jobs each, about fifteen
   ngspice runs share the cores, and a point of 45 CPU-minutes gets half a core or less.
2. The main run now has six cores (`signoff run -j 6`) and the doubled-load run two, so each job has about a core
   and the longest point ends in about its own CPU time. The doubled-load run's 130 CPU-minutes fit in two lanes
   within the main run's benches, and the faults follow with all eight cores. Run R, `.ci/run` on a fresh clone
   of commit 83974e5 with an empty HOME and no other runs on the machine, passed in 80.6 minutes: the
   doubled-load run took 74.5 (4471 s in its spec check) and the main run 80.2 (spec 3862 s, faults 948 s), so
   the main run's benches and faults in sequence set the time, 5.6 minutes over the aim.
A development run of either configuration beside a CI run has to be given autogroup nice 19 (`echo 19 >
/proc/PID/autogroup` for each of its sessions), or it takes a core from the CI run's group for each of its runs.

## Logic: hand-over across a coarse step
The logic bench's coarse ramp (commit ad2468d, `LOGIC_WORKERS=1 python3 benches/logic_bench.py`, model) sets the
step from band 15 to 16 so that the two overlap by 10 % at DAC gain 1, the specification's floor. Locked first in
band 16 at −40 °C, where the search measured its band step between bands 16 and 17 (193 LSB down at gain 1), the
warming ring took the code to its low rail and the logic handed over to band 15 with that shift. The model's
free-running frequency stepped by −6.39 %, far outside the locking range, lock fell one reference cycle later and
the search ran again. The cause is in the logic: it measures one band step in the search and shifts every
hand-over by it, while a step of the coarse current moves the frequency about twice as far as a step of the
capacitors (9.2 % against 4.4 % around band 16 in the tile's band table at tt). The hand-overs across the coarse
step held lock when the search's own pair was bands 15 and 16 (the bench's second coarse ramp), but the
hand-overs inside a coarse step would then shift by the coarse step and miss the same way. At 10 % overlap even
the right shift at gain 1 would land near code 496, past the high rail at 479, so the search also has to take
the coarse step into its choice of gain (gain 2 leaves 37 % there).

The fix (commit ccd3763) measures a step of each kind in the search. Where the search's pair lies within a
coarse step, a second pair gives the coarse step nearer the chosen band, one measurement more where the chosen
band borders it (the neighbour that the search measured before) and two where it does not. Where the pair
straddles the coarse step, the second pair is the chosen band and its other neighbour, which gives the
capacitors' step. The second step is scaled to the counts of the band where the DAC gain is measured, the gain
is picked on the larger step, and a hand-over shifts by the step it crosses, with one across a coarse step not
measured held. The divisions now run during the gain and code searches. Commit 5a4b9f9 also holds a shift that
would land the code on the other hand-over code. With `LOGIC_WORKERS=1 python3 benches/logic_bench.py --out
build/lb_5a4b9f9` at that commit (model), the bench reads failures = 0 of 54, with the same lines as at ccd3763.

Locked first in band 16 at −40 °C the search now picks gain 2 and shifts 324 LSB down across the coarse step and
150 up within one. Both crossings hold lock, with frequency steps of +0.015 and +0.035 % and kicks of 1.55 and
1.62 ps. A third coarse ramp, added at ccd3763, locks first in band 15 at −40 °C, where the pair straddles the
coarse step and warming leads away from it. Its hand-overs 15 to 14, 14 to 13 and 13 to 14 shift by the
capacitors' step (134 LSB down, 148 up) and hold lock, with steps of −0.060, −0.060 and +0.098 % and kicks of
2.21, 2.65 and 4.87 ps (handover_kick_ps 4.87). The same ramp on the logic of commit 73a6ff0 shifted its first
hand-over by the coarse step (323 LSB), the ring stepped +6.76 %, and lock fell 0.003 µs later with one new
search (development run). The cost is in the start. The worst cold start rose from 8.97 to 9.24 µs at 200 MHz
and from 5.98 to 6.16 µs at 300 MHz, because the chosen bands of those runs (10 and 18) measure both bands of
the coarse step below them. The logic's generic synthesis (`make logic-synth`) grew from 6237 cells at 73a6ff0
to 7204 at 5a4b9f9.

## Codes bench at ss_cold: windows sized for a fast ring
At ss_cold bands 16 and 15 run at 2.46 and 2.28 GHz at code 255 (codes bench, schematic). The first run's 1 ns
fit of each band held two cycles and stopped on "fewer than three cycles" (commit 02e6def with the ss_cold lock).
With 2 ns fits (commit e27a341) the first change at 1.4 ns had too few crossings in the 4.5
periods before it, which started before the ring did. With the first change at six periods of band 16 (commit
d109abe) the step to band 15 at 23.1 ns had too few crossings after it, because x's period of 1.72 ns left 1.22
ns after the 0.5 ns settling, 2.8 periods of band 15. x's period now also holds 3.5 periods of the slower band
after the settling (commit 326ff41). Each window is lengthened and none reads fewer crossings. The changes'
schedule moves only where band 16 runs below 4.29 GHz or band 15 below 3.0 GHz at code 255.

## Loop bench at ss_cold, 200 MHz: no turn in the balance run (open)
The point (`benches/ngrun "python3 benches/loop.py" --command --corner ss_cold --param fref=2e8`, commit f66b5d9
with only doc/loop.md changed, schematic) found its preset (band 8 at 1.64 GHz at mid-code, timed in a second run
of 4.76 ns, then band 22 at code 287.16) and its seeds (sampler_offset_ps 4.21), and stopped at the balance run
with "injections on I rising: every decision reads early from -37.77 to +19.81 ps". Every decision of both kinds
read early. The ring's phase after each of the first eleven injections stayed between +19.3 and +24.8 ps early
while the phase before fell from +24.9 to -24.5 ps over the first twelve, and the last three injections slipped. The sampler therefore
turns outside the sweep at this point, late of where the injection holds the ring. At ss_cold, 300 MHz (commit
6c498c5) the turns lay at +18.6 and +20.2 ps and the point locked. The cause is not yet traced. The point took 25.3
CPU-minutes to its stop.

We traced it from that run's balance deck (build/loop/ss_cold200 of that run, schematic). The core ran at 311.1 ps
between injections, where the sweep was laid on the preset's line, 312.5 ps at code 287.16. The ring was 0.45 %
faster than the line, so the first intervals' +0.03 periods of detuning (9.4 ps) moved it by 0.9 ps only, and the
phase before never passed +24.9 ps. The comparator's regeneration time rose towards the sweep's late end (on I
falling 24.5 ps at +16.09 ps and 41.4 ps at +24.87 ps, on I rising 24.3 ps at +11.22 ps and 30.3 ps at +19.81 ps).
With the sampler bench's tau of 4.5 ps that puts the falling turn near +25.1 ps and the rising one near +23.0 ps,
while zero correction lay near +23 ps (beta about 1, the phase after held at +22 to +24 ps). The sampler thus turns
within about 2 ps of zero correction here, and the sweep stopped short of it by the preset's frequency error, not by
the sampler. The oscillator deck behind the preset reads four periods from its second rise, while the ring still
speeds up (the balance deck's first free periods were 316.4 and 313.9 ps), and it lacks the pulse generator's
replica on ictl. At ss_cold, 300 MHz the core ran 0.19 % slower than its line, which moved that sweep late and
helped it reach its turns. We did not save ictl or the injection segments' enables in these runs, so their part in
beta near 1 is not traced.

On commit 7b7fd8d (the new bias, schematic) the same command found band 16 at code 190.36 (3.2694 GHz at mid-code,
LSB 0.0330 % of f_out) and sampler_offset_ps 4.208, and stopped before the balance run had a sweep: ngspice found
no operating point for its deck at rshunt 1e9 under trap with either search, trap at 1 ps or gear ("trouble with
node band0", every node NaN, singular-matrix warnings at the pulse generator's gate loads). The same deck cut to 30
ps found its operating point at rshunt 1e8 and at 1e10 by dynamic gmin stepping, and not at 1e9 with 20 gmin and
source steps. That point took 10.4 minutes of wall time to its stop, the sampler seeds 690.6 CPU-seconds of it.

Fix (bench, commit 91adec9): a run of the same core without reference edges gives its own free-running period from
2 ns on, and the sweep is laid on it, with its late end at +0.045 periods rather than +0.03. A deck whose operating
point fails both searches at rshunt 1e9 runs once more at 1e10.

With the fix the point (same command, commit 91adec9, schematic) laid its sweep on the core's own 3.20587 GHz at
code 190, 0.195 % above the preset's line. The free-running core and the balance run each found their operating
point at rshunt 1e10 only, the start run at 1e9 by ngspice's own search. The balance run used all 16 injections: beta 0.923, turns at +25.02 ps (I
rising) and +24.28 ps (I falling), zero correction at +20.73 and +20.60 ps, nulls +4.29 and +3.69 ps, and balance
at code 179.7. The model settled at level 179.5 with the trim at 94.
The transistor window (the whole deck, 65 ns, its operating point by ngspice's own search at 1e9) was still running
after 16 minutes when this note was written, so the point has no figures yet and the entry stays open.

## Ring over temperature: a PTAT bias (fixed)
The bias was a beta-multiplier whose resistor took the gate-voltage difference of two rvt devices at an 8-fold
current density, a PTAT voltage, so its current rose from 3.02 to 5.65 µA from -40 to 125 °C at tt (DC sweeps
of the bias alone into idac's reference diode). The ring follows its current closely, so at commit bed6a48 it ran
1.7 times faster hot: the design review's runs of the ring bench (N6, N7, schematic) found no band reaching
3.2 GHz at ff_hot (3.79 to 12.05 GHz) and a band hole at tt, -40 °C, where band 23 topped out at 4.740 GHz and
band 24 began at 4.798 GHz.

Nn2 is now an slvt device. The kit gives the slvt and rvt flavours work functions 125 mV apart, the same in all
three process files and with no temperature term, so the resistor's voltage is that step less the PTAT part of
the two devices' density ratio, and the ratio sets the tilt. In DC sweeps (tt, -40, 25 and 125 °C):

| Nn1 (rvt) | Nn2 (slvt) | Rset | current at -40, 25, 125 °C (µA) |
|---|---|---|---|
| 2 fins | 2 fins | 60 kΩ | 4.30, 4.54, 4.95 |
| 2 fins | 1 fin | 50 kΩ | 4.19, 4.29, 4.48 |
| 8 fins | 1 fin | 30 kΩ | 4.46, 4.15, 3.74 |
| 24 fins | 4 fins | 42.5 kΩ | 4.17, 4.01, 3.84 |

With the nearly flat bias of the second line the ring still ran faster hot at a fixed current: band 19, code 256
at tt read 4.91, 5.11 and 5.42 GHz at -40, 25 and 125 °C (band 0, code 0 1.87 to 2.25 GHz; band 31, code 511
fell from 9.17 to 8.54), in short runs of the ring bench's oscillator deck. The last line, kept, takes 5 % off
from 25 to 125 °C, which held band 19, code 256 at 5.01, 4.98 and 5.01 GHz, and gives 4.0 µA at tt, 25 °C as the
PTAT bias did, so the bands at tt stay where they were. Also tried: an sram-flavour Nn1 against slvt (8 fins
against 1, 60 kΩ) ran 8.3 µA at -40 °C against 4.5 µA at 125 °C, a steeper fall than its resistor voltage
(152 to 123 mV) explains; not understood and not kept, as the flavour is meant for memory cells.

The kept bias is quieter on ictl, as its resistor is larger for the same current: a `.noise` of bias and idac
with the headers' gates as load (the model bench's DAC deck, band 16, code 256, scratch runs) read 0.66, 0.53 and
0.84 times the old bias's density at 10 MHz at tt, ss_cold and ff_hot, and the same ictl at tt (0.258 V).

## Ring bench at ss_cold: two operating points at commit bed6a48
The decks of band 0 and band 16 at code 0 stopped at ss_cold with "Transient op failed, timestep too small".
This was the operating point, not a time step: the bench's source stepping failed, and ngspice's last fallback,
a transient ramp to the operating point, stopped with every node NaN (band 0's deck run alone again, 20 s). The
bench's retry from ngspice's own search found a point, but the error stayed in the output. With the bias above
no deck of the ring bench stopped at tt, ss_cold or ff_hot, nor at the other six points of the ring sweep, so
the node that turned NaN was not traced.

## Ring sweep: bands 7 and 8 at ff, -40 °C
With the bias above the ring sweep (make ring-sweep, commit 4113129, schematic) met every row at all nine
points, but bands 7 and 8 overlapped by only 10.6 % at ff, -40 °C (15.3 % at 25 °C, 24.8 % at 125 °C): the step
from the first coarse current level to the second raised the frequency more there than elsewhere. idac's
step-0 leg now has 10 fins, not 11, so that level carries 3 % more current. In short runs of the ring bench's
deck this moved band 7 at ff, -40 °C to 3.26 to 3.91 GHz against band 8's 3.74 to 4.52 GHz (26 %), and the
lowest frequency at ff_hot from 2.69 to 2.76 GHz. The ring sweep at commit b03ea96 then read 26.1, 29.5 and
36.8 % for bands 7 and 8 at ff, -40, 25 and 125 °C (doc/ring_sweep.md).

## Bands 23 and 24 out of order at ss, 25 and 125 °C (open)
In the ring sweep at commit b03ea96 (schematic) band 24 sits below band 23 at ss, 0.665 V, R and C x1.2 at
125 °C (3.89 to 4.44 GHz against 3.95 to 4.66 GHz) and, at code 511 only, at 25 °C (4.64 against 4.69 GHz). The
rows still hold there, as band 24 lies inside band 23 (overlap 67.6 % and 68.3 %), and at -40 °C, the locked
corner, band 24 starts 4.8 % above band 23. At ss and 125 °C the step from the third coarse current level to the
top one raises the ring's frequency by only 2 % at code 0, against 12 % at -40 °C, and the DAC's span on the top
level is 11.6 % against 18 % on the level below: the ring follows its current less there. Short runs of the ring
bench's deck at ss, 125 °C (not kept):
1. Top level 17 % stronger (Ndio 6 fins and Nsga 7, so the lower levels keep their fins): band 24 rose to
   4.11 GHz at code 0, above band 23's 4.03, but reached only 4.59 GHz at code 511 against band 23's 4.76.
2. As 1, with twice the extra DAC reference on the top level (Ngk3 12 fins): 4.71 GHz at code 511, still under
   4.76. A stronger top level alone would close the gap at code 511 but opens a hole at ss_cold, where band 24
   already starts within 7 % of band 23's top (4.56 against 4.88 GHz in the same runs).
A DAC span on the top level that holds at ss and 125 °C without moving the cold corners needs the ring's headers
to stay starved there; not tried in this round.

## Sampler bench at ss_hot: no decision time (open)
In `make crossings` at commit 9024d8b (schematic) the sampler bench at the crossing ss_hot (ss, 0.665 V, 125 °C, R
and C x1.2) found its null at 2.44 ps and read polarity, the calibration's reach and power as at the other corners.
Its decision-time run, with the ring 1 ps late of the null after a first injection 5 ps early, found no falling
edge of the decision after the search start ("measure dec_fall ... out of interval"), so decision_ps came out empty
and the bench failed. At ff_cold the same bench read 51.2 ps, and at ss_cold, when it was a crossing, it read 102.4
ps (commit 6d5a5f1). The run saved no waveforms, so we do not know whether the decision came too late for the
window or went the other way. The circuit is unchanged, as this task ran the crossings only.

## Sampler bench at ss_cold: no decision time at either wire load (open)
In `make wire-loads` at commit 1fe0e55 (schematic) the sampler bench at ss_cold failed as it had at ss_hot, at
0.15 fF and at 0.3 fF alike: its null came out at 3.38 and 2.96 ps, but the decision-time run found no falling edge
of dec. A copy of the deck with the run 1 ns longer and the comparator's outputs written out (development runs,
not kept) showed why. With the ring 1 ps late of the bisected null after a first injection 5 ps early, the
comparator resolved cleanly about 90 ps after the strobe with d_om low, so dec stayed high and read early. The
decision did not come late; it went the other way. The bisection runs its first injection 3 or 13 ps from the
point it tries, and the decision-time run 5 ps early, so at ss_cold the null's memory of the previous injection
reaches past 1 ps. The ss_hot failure above is most likely the same. A fix is to measure the decision time as far
past the null as the memory reaches, or to bisect with the decision-time run's first injection; the bench is
unchanged in this task.

## IL range bench: six cycles misread the settling near an edge (open)
In `make il-range-wires` (commit c90340d, schematic) the search at tt, 4.8 GHz and 0.3 fF wire load called
−0.817 % a miss. The ring's phase after the I edge moved −1.98 ps and then −1.03 ps over the last two reference
cycles, just over the deck's 1 ps test, while it was still settling. The same deck run for twelve cycles in place
of six locked there, with no drift left. At −0.930 % twelve cycles passed the 1 ps test with the drift rising from
0.78 to 0.95 ps, which looks like a slow slip that the test reads as a lock. So the search's down edge at that
point (locked at −0.778 %, missed at −0.817 %) is pessimistic, and the true edge lies between 0.817 and about
0.93 %. Three more points at 4.8 GHz sit as close to the test: +1.205 % at the same corner and load locked with
a steady drift of 0.60 ps a cycle, −1.014 % at ff_hot, 0.3 fF missed with a steady 1.6 ps, and −0.873 % at ss_cold,
0.15 fF locked with 1.03 and then 0.91 ps. None of them was run again. The fix left open is a second, longer run for a point whose drift lies between 0.2 and
5 ps, which roughly doubles the cost of the two points nearest each edge.
