# The logic

The logic (`rtl/`, top `sourcelock_logic`) runs on ck_ref, the received I reference, with a small counter in the
divider's domain. It starts the tile, calibrates the sampler's offset, finds the band, DAC gain and code that put
the ring at 16 f_ref, hands over to the loop that finds the polarity, injects and tracks, and tells when the tile
is locked. Every write from the register port reaches the analog codes through the loop's own update path.

## Ports

| port | dir | what |
|---|---|---|
| ck_ref, rst_n | in | reference clock, reset asserted at once and released on ck_ref |
| reg_we, reg_addr[3:0], reg_wdata[7:0], reg_rdata[7:0] | in/out | register port on ck_ref, read-back combinational |
| dec, pol | in | the sampler's decision (1 when the ring is early) and polarity (1 when p0 rises at the pulse) |
| div_i, div_q, st[7:0] | in | the divider's I and Q and its Johnson state, s0 rising first after reset |
| band[4:0], code[8:0], gain[1:0] | out | capacitor band, DAC code (the tracker's integer part) and DAC gain select |
| dither | out | the tracker's sigma-delta bit, into idac's dither leg of one LSB; low while the search drives the code |
| trim[6:0] | out | rx_i's rise/fall trim |
| inj_en, ring_en, bias_en, div_rst_n | out | injection, ring and bias enables, divider reset |
| park | out | forwarded clocks parked, retimed by the divider (each output parks while low, Q after I) |
| cal, otrim[5:0] | out | sampler inputs tied together, sampler offset trim |
| lock | out | locked, cleared at once by the divider-domain watchdog when ck_ref stops |

## Sequencer

After reset the bias settles for 128 reference cycles. The ring and divider then start, and after 16 cycles the
search begins with the forwarded clocks parked (next section). Once the search has found its band and code, the
sampler's offset is calibrated with the ring running there: cal rises, which also turns the injection on, and the
logic waits 16 cycles (CAL_LOCK) for the injection to lock the ring, so the gm gates see the ring's own level at
the pulse. The calibration is a SAR over otrim from the MSB. Each bit waits one cycle for
the new code and takes a majority of the eight decisions of the next four cycles (both injections of each). A
majority of ones means the residual offset is still positive, so the bit stays set, because raising otrim lowers
the offset. otrim holds afterwards.

The code found and the one above it (below it at code 63) are then held for four cycles each. Within the trim's
reach the residual changes sign between them, so both decisions appear among the 16. When they all agree, the
offset lies beyond the trim, and status bit 5 is set. We test the sign rather than a code at a rail, because
code 0 is also the right code for an offset within one step of the trim's negative end. The calibration then
waits 1024 cycles with cal low and runs again, up to three times, counting its retries. If the last one fails
too, otrim stays at its rail, the bit stays set and the start-up goes on. Lock is not held back then. The ring
still runs at 16 f_ref, and the loop settles where the decisions balance, which is the rest of the offset away
from the null. That costs locking margin but not the clock, and the status bit tells the host. A calibration
takes 56 cycles with its lock wait (0.19 to 0.28 µs). Four that fail take about 3300 cycles with their waits (11 µs
at 300 MHz, 16.5 µs at 200 MHz), so such a part does not lock within the cold-start time. A retry locks the ring again before
its SAR. Searches after the first (a restart or a lost frequency) skip the calibration, and manual mode calibrates
at its register codes before its first loop.

## Search

Every measurement changes the codes, waits five cycles and sums the ring cycles of a window of reference cycles.
The divider-domain counter steps a 4-bit Gray count on I rising, and three copies of it are taken on Q rising, I
falling and Q falling. On ck_ref we read st and the copies through the same two synchroniser flops, decode the
position within the divider cycle from st, and take the copy that changed farthest from that position, at least
four ring cycles away. Sixteen times that count plus the position gives the ring cycles, which are unambiguous
from 2 to 8 GHz because no more than 40 ring cycles pass in a reference cycle.

| step | codes | window |
|---|---|---|
| band, binary from the MSB at mid-code | band | 16 cycles |
| the band found and the one above | band | 64 cycles |
| the second pair, the step of the other kind near the chosen band, each of its bands not in the first pair | band | 64 cycles |
| DAC gain in the lower band of the pair, codes 32 and 480, a higher gain while 512 LSB span less than 1.1 times the larger band step and 4 % | gain | 64 cycles |
| code, binary from the MSB | code | 16 cycles for bits 8 to 5, 64 for bits 4 to 0 |
| check at the code found | | 64 cycles |

Among the two bands of the pair we take the one whose mid-code count lies nearer 16 f_ref. The ring's 32 bands
are four steps of the coarse current (band bits 3 and 4) of eight capacitor bands each. A coarse step moves the
frequency about twice as far as a capacitor step (in the tile's band table at tt, 9.2 % from band 15 to 16
against 4.4 % from 16 to 17), and it can even put a band below the one under it, as the ring bench read band 16
below band 15 at ss and 125 °C (the corner then called ss_hot, now a crossing). The search therefore measures a
step of each kind near the chosen band. Where the pair lies within a coarse step, it gives the capacitors' step,
and a second pair gives the coarse step nearer the chosen band: the one above it for the upper four bands of a
coarse step, the one below for the lower four, and none past either end of the 32 bands. Where the pair
straddles a coarse step, it gives the coarse step, and the second pair is the chosen band and its neighbour on
the other side, which gives the capacitors' step. A band of the first pair is not measured again, so the second
pair costs one 64-cycle measurement where the chosen band borders a coarse step and two where it does not.

The binary search always ends on a pair whose upper band counts more, even where the bands are out of order, so
only the second pair can be out of order. A pair whose upper band is not faster holds every hand-over across its
step, and so does a step of 25 % or more, which no DAC gain spans. A hand-over across a coarse step that the
search did not measure is held as well, and so is one whose shift would land the code on the other hand-over
code, as a step too large for the highest gain would. The status register shows a held hand-over out of the band the loop is
in. The loop then stays in its band at that rail, and a drift past it ends in a new search instead of a jump to
the wrong side or off frequency.

We treat the LSB as a fixed share of its band's frequency, which holds where the bands step the ring's
capacitance. A band step in LSB is then the same number in every band, as long as the DAC's gain is measured in
the band whose count the step is divided by. The gain is measured in the first pair's lower band, so the second
pair's count step is first scaled by that band's count over the second pair's lower count. The DAC gain is
chosen on the larger of the two steps, so that a hand-over across either lands inside the rails. A 64-cycle
window reads to 1/1024, so the code search ends within about ±0.1 % of 16 f_ref. From the steps and the DAC gain
a serial divider gives each band step in LSB, the LSB count of 1 % of f_out (the polarity slip) and the code
shifts for the hand-overs up and down across each kind of step. The scaling runs while the gain is measured and
the seven other divisions while the code is searched, which takes longer, so none adds time to the start. Because the LSB scales with the band, a
hand-over at the low rail (code 32) shifts by the mid-code step less about 11 LSB at 5 % a band, and one at the
high rail (code 479) by about the step itself.

When the check is more than 2 % off, or the code sits on a rail and misses by more than 0.5 %, no band reaches
16 f_ref. The status register then shows the failed search, lock stays low, the forwarded clocks stay parked, and
the search runs again after 1024 cycles, counting its retries.

## Loop

`loop_control` takes the band, code, gain and the slip from the search, and then finds the polarity, injects
and acquires as the loop document describes. The acquisition gear is shifted up by one when 1 % of f_out takes
more than 48 LSB and down by one when it takes fewer than 20 (28 is nominal), so its step holds roughly in
frequency.

The tracking step is set by the loop gain, which is the step times the ring's phase shift an LSB of detuning.
That phase is the detuning over the correction per injection (beta), so a step fixed in frequency leaves the
bandwidth going as 1/beta, which spreads 2.8 times over the corners. After the first acquisition the loop
measures its reach instead. It pulls the code down at the acquisition step, two steps a cycle whatever the
decisions say, until a pol read goes wrong, which is where the ring has left its locking range and slipped.
The LSBs pulled are the locking range with the ring slow, beta times the error at which the correction stops
growing, over the LSB. The code then returns to its acquired level, and after 8 cycles of acquisition (or a new
polarity search, when the ring slipped to the wrong crossing) the tracking gear takes 15/32 of the reach as its
step in 2^-10 LSB. The step in frequency then goes as beta times that error, and its phase effect as the error
alone, which depends on the pulse and the switch but not on beta. The pull takes 90 to 165 cycles at the model
bench's fits and is made once a search. In the model bench's cold starts the reach came out at 45 to 82 LSB and
the step at 21 to 38. A pull that reaches code 8 or 255 LSB stops there and takes that as its reach, so a search
that ends near the bottom of the DAC gives a smaller step.

Sixteen cycles in which both decisions ask the same way double the tracking step, up to four times, and any
decision the other way returns it to its base. With the sampler's noise the decisions of a settled loop never
run that long, so the boost only acts on a drift faster than the base step can follow, such as the temperature
ramp of the bench. The bandwidth rows are the base step's.

The tracker holds its level to 2^-10 LSB. Its integer part goes out on code and a first-order sigma-delta of the
fraction on dither, which idac adds through a leg of its own, so a level between 255 and 256 toggles one unit
leg and never the major carry. The level is held between 1 and 510 and a fraction, so code plus dither never
passes 511. At code 511, which only a preset reaches, the carry is dropped and dither stays low, and during a
polarity ramp dither is low too. The acquisition gear's steps of whole LSBs move code alone.

Near a rail in the tracking gear loop_control steps the band and shifts the code's integer part by the measured
shift, keeping the fraction. The level shifts on one edge and the band moves on the next, which is the edge
where the code follows the level.

The shift follows the step that the hand-over crosses, taken from the band the loop is in. A hand-over within a
coarse step shifts by the capacitors' step, one across the coarse step that the search measured shifts by that
step, and one across another coarse step is held.

## Lock

On entering qualification we choose the copy of the divider count farthest from where ck_ref captures and hold
that choice. Lock rises after 256 cycles (the window field) in which that copy advanced by exactly one each
cycle, loop_control was tracking with both polarity reads right, the code stayed 8 LSB off either rail, and the
capture position read from st stayed within one step of where it was when the copy was chosen. A slip of the
ring moves that position without changing the count, so the last condition keeps the held copy two ring cycles
or more from the capture edge. Any cycle that misses drops lock and starts qualification again with a new
choice of copy, keeping band and code.

A reference that stops is seen by the watchdog on the divider's I within 19 divider cycles of the reference's
last edge (three sampling flops, an idle count to IDLE_LIMIT = 15 and the registered flag), which clears lock at
once. When the reference returns, samples taken across the gap are dropped and qualification starts again. The
watchdog samples a toggle of ck_ref on I, so a divider running at exactly half the reference rate would look
like a lost reference. That only happens far from lock, where the watchdog's verdict is not used.

Over every 64 cycles in the loop, the polarity ramps included, the ring cycles are summed. Only an error over
0.5 % (more than 5 ring cycles in 1024) restarts the search.

## Registers

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0 | control | rw | 0x05 | 0 servo on (1), 1 restart (reads 0), 2 hand-over on (1), 3 freeze tracking, 5:4 lock window (256, 64, 1024, 4096 cycles), 6 band step read-back of the coarse step, 7 manual (skip the search and start from band, code and gain) |
| 1 | override | rw | 0x00 | 0 band, code and gain, 1 trim, 2 otrim |
| 2 | band | rw | 0x00 | written value 4:0, reads the band output |
| 3 | code low | rw | 0x00 | code 7:0, reads the code output (without the dither bit) |
| 4 | code high | rw | 0x01 | 0 code 8, 2:1 gain. A write applies band, code and gain when override 0 is set |
| 5 | trim | rw | 0x40 | 6:0. A write applies the trim when override 1 is set |
| 6 | otrim | rw | 0x00 | 5:0. A write sets otrim when override 2 is set |
| 7 | status | r | 0x00 | 0 lock, 1 search failed, 2 calibration finished, 3 tracking, 4 polarity right, 5 calibration out of reach, 6 hand-over up from the present band held, 7 hand-over down from it held |
| 8 | state | r | 0xa0 | 4:0 sequencer state, 6:5 copy chosen for lock, 7 parked |
| 9 | band step | r | 0x00 | capacitors' band step in LSB, divided by 2, or with control bit 6 the coarse step's |
| 10 | slip | r | 0x1c | LSB of 1 % of f_out |
| 11 | retries | r | 0x00 | 5:0 searches repeated after a failed one (63 at most), 7:6 calibrations repeated out of reach |
| 12 | losses | r | 0x00 | locks lost |
| 13 | DAC | r | 0x00 | ring cycles per 448 LSB in 64 cycles |
| 14 | reach | r | 0x00 | LSB pulled before the ring left its locking range (255 at most) |
| 15 | tracking step | r | 0x01 | tracking gear's step in 2^-10 LSB a decision, before any boost |

A write of band, code or trim with its override set goes through the loop's reload, which loads band, code,
gain and trim on one ck_ref edge, as the tracking gear's own updates do. To change the band, write band and code
low first and code high last.

## Bench

The `logic` bench (`benches/logic_bench.py`) runs the scenarios of `tests/logic_tb.sv` in Icarus around the
chip model (`model/sv/chip.sv`): the blocks' models with a band table, a DAC gain select and a temperature drift
(`idac_bands.sv`) and a divider with its park gate (`div16.sv`). Its ring's correction stops growing 0.11 cycles
off the lock point, inside the 0.09 to 0.13 that the model bench's fits give, so its locking range is the
transistors' and not the quarter cycle's. The chip model can also make the logic's first
synchroniser flops metastable: a bit of st or of a divider-count copy that changed less than 10 ps before
ck_ref rose is captured at a random level. Each scenario prints its own result line, and a
failed one counts in `failures`. The reset test (`tests/logic_reset_tb.sv`) counts outputs and register
addresses that are still unknown after reset, with no clock and with clocks running.

| scenario | what passes |
|---|---|
| cold | 16 ring start phases at 300 MHz and 8 at 200 MHz: lock within 10 µs, held 3 µs |
| position | four start offsets of the divider, delays of 20 to 212 ps with 8 ps jitter: lock, held 2 µs, then a restart parks and releases the forwarded clocks and locks again |
| positions | the divider swallows one ring edge at a time until lock has stood at all 16 positions, at 300 MHz (30 ps delay) and 200 MHz (150 ps delay), with 8 ps jitter |
| parking | 16 restarts in a row, each parking the forwarded clocks from a different divider position (the divider swallows single ring edges in between to reach it), each followed by lock |
| hold | 10^4 cycles of lock at two positions (delays 59 and 163 ps, 8 ps jitter, metastable model on) with no lock loss |
| sweep | the divider's delay swept over a ring period in 5 ps steps, 10^4 cycles in all, 8 ps jitter, metastable model on, at 300 and 200 MHz: no lock loss |
| loss | a 2 µs reference loss: lock falls within 1 µs, the forwarded period stays within 1 %, lock returns with the same band and no search |
| jump | every band 3 % faster: one search restart, lock again |
| order | bands beyond each coarse step 0.83 times slower, so band 16 sits below band 15; the search lands in band 16 at −40 °C: the hand-over down is held, and warming to 125 °C takes the code to its low rail and into a new search, with no hand-over into a band on the wrong side |
| ramp | 125 to −40 °C and back in 60 µs each way, locked first in band 17: two hand-overs or more each way, no lock loss, no search, ring offset within 5 ps |
| coarse | the step from band 15 to 16 leaves them the least overlap, and the temperature runs to the other end of −40 to 125 °C and back, once locked first in band 16 at −40 °C (the search's pair 16 and 17) and once in band 15 at 125 °C (pair 15 and 16): at least one locked hand-over across the coarse step each way, each with lock held for 2 µs, no search, the band moving by one, and the tracker's level moving by the shift and that cycle's decisions only, landing inside the new band's rails. A third run locks first in band 15 at −40 °C (pair 15 and 16 again), where warming leads away from the coarse step, and asks the same of at least one locked hand-over within a coarse step each way |
| registers | read-back, then with tracking frozen band, code, trim and otrim overrides, the code held for 200 cycles |
| unreachable | every band too slow (lowest 0.9 GHz) or too fast (lowest 5.5 GHz): status shows the failed search, lock never rises, no forwarded edge, the search retries |
| calibration | sampler offsets of +7.3, −9.1, +14 and −14 ps: residual within one trim step |

The model's ring runs faster hot, by 0.085 % a degree, because the ring's bias current rises with temperature.
The coarse scenario sets the step across a coarse current step (`coarse_step_for` in `idac_bands.sv`) so that the
last band below it and the first above share `COARSE_OVERLAP_PCT` of the narrower one's span from code 0 to 511
at DAC gain 1, the gain at which the ring bench reads band_overlap. The figure stands at the specification's
floor of 10 %, the least that a ring meeting the band_overlap row can give, until the ring sweep over the
corners' processes and temperatures reads its least overlap; it is set in that one place in the bench. The
scenario prints the two bands' ends from the model's own table, and the bench recomputes their overlap with the
ring bench's arithmetic and stops unless it matches the figure within 0.01 %. The ramp and coarse scenarios
print the ring's offset from the pulse centre at the 32 injections before each hand-over and the 96 after it.
The bench reads each hand-over's kick as the largest distance of an offset after it from the mean of those
before it, and prints the largest over every hand-over whose injections ran through those 96 as
`handover_kick_ps`, with the model's largest free-running frequency step at a hand-over beside it. No row of the
specification bounds the kick. A hand-over whose window lock falling or the injection stopping cut short is
counted apart, since its ring slipped. `--workers` (or `LOGIC_WORKERS`) sets how many scenarios run side by side,
four at most.

The chip model holds assertions on the loop's invariants (`model/sv/invariants.sv`): the DAC's code moves only
between injections, the band moves by one step a hand-over in the loop (a register reload excepted), the forwarded
clocks stay parked and lock stays low outside the loop, and lock never stands three cycles after a reference
cycle without 16 ring cycles or with p0 falling at the injection. Each violation is printed and counted, and any
fails the scenario. In every scenario the forwarded clocks must keep the order I rise, Q rise, I fall, Q fall with whole pulses and
no edge while parked. Lock may never stand during a search or over a cycle without 16 ring cycles and p0
rising at the injection (allowing the three cycles the synchroniser takes), and while it stands the copy of
the divider count it reads must not change and must stay two ring cycles or more from the capture edge. The
bench also prints the worst cold-start time from reset release to lock at 200 and 300 MHz (lock_us) of the
model.

## Results

Model figures from `LOGIC_WORKERS=1 python3 benches/logic_bench.py --out build/lb_5a4b9f9` at commit 5a4b9f9 in
Icarus, with the sampler's own model. The bench has no corner. The run at commit ccd3763, before a shift that
would land on the other rail was held, printed the same lines.

| figure | value |
|---|---|
| failures | 0 of 54 scenarios |
| reset_unknowns | 0 |
| cold start to lock, 300 MHz, worst of 16 ring phases | 6.16 µs (band 18, DAC gain 1) |
| cold start to lock, 200 MHz, worst of 8 ring phases | 9.24 µs (band 10, DAC gain 1) |
| lock fall after the reference stops, 300 and 200 MHz | 0.06 and 0.09 µs |
| forwarded period during a 2 µs loss, 300 and 200 MHz | 3332.9 and 4999.0 to 4999.2 ps |
| hand-overs in the temperature ramp | 3 up, 2 down, worst ring offset 2.46 ps, kicks 1.96 to 3.21 ps |
| coarse ramp, locked first in band 16 at −40 °C | search at DAC gain 2, shifts 324 LSB down across the coarse step and 150 up within one, hand-overs 16 to 15 and 15 to 16 hold lock, +0.015 and +0.035 %, kicks 1.55 and 1.62 ps |
| coarse ramp, locked first in band 15 at 125 °C | search at DAC gain 2, hand-overs 15 to 16 and 16 to 15 hold lock, −0.001 and +0.082 %, kicks 1.52 and 3.04 ps |
| coarse ramp within a coarse step, locked first in band 15 at −40 °C | search at DAC gain 2, shifts 134 LSB down and 148 up, hand-overs 15 to 14, 14 to 13 and 13 to 14 hold lock, −0.060, −0.060 and +0.098 %, kicks 2.21, 2.65 and 4.87 ps |
| handover_kick_ps | 4.87 ps (largest of 12 hand-overs, all of which kept their injections) |
| band order | band 16 chosen, hand-over down held, one new search after warming, none into band 15 |
| calibration residual, offsets from −14 to +14 ps | 0.05 to 0.25 ps (trim step 0.5 ps) |
| CPU of the whole bench, one scenario at a time | 195 s |

The cold starts take 0.18 and 0.27 µs longer than at commit ad2468d (5.98 and 8.97 µs), because the chosen
bands 18 and 10 measure both bands of the coarse step below them, less the divisions that now run during the
code search. The gain that the cold
starts pick did not change, since the chip model's cold starts have no coarse step of their own
(`coarse_step` 1), so the coarse step measured equals a capacitor step.

The logic fault (`tests/faults/logic-calibration-sign.patch`), applied with `patch -p1` to a copy of commit
5a4b9f9 and run as above, fails 52 of the 54 scenarios. The SAR walks otrim to a rail, the check finds the
offset out of reach, and the retries hold lock off past the scenarios' 15 µs wait. Only the two unreachable
scenarios, which never lock, pass. A copy whose tracker filled the fraction with ones at every shift failed all
five hand-overs of the ramp on the fraction check (development run at an earlier commit, not in the tree).
