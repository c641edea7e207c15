Design review
=============

The plan was reviewed before design work, and a second review of the plan followed. Each finding below is
a failing case worked through the plan, with its severity, the fix that went into the design and the test or
run that covers it. Where a part is not built yet, the rule is in its description and the finding stays on
the open list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Fixed delay cells set the injection pulse, so its share of the ring period runs from 0.12 to 0.58 over
       corners and range, and the locking range falls to about ±0.5 % at ff_cold, 3.2 GHz.
     - Blocks rows
     - pulsegen's two delay cells are replica ring stages on ictl and the band's capacitors.
     - make pulsegen-tt and il-tt at tt: width/T_out 0.264 at 4.8 GHz and 0.262 at 3.2 GHz; locking range +1.77/-1.01 % at 4.8 GHz and +2.71/-1.25 % at 3.2 GHz, lopsided and wider than the plan's target on the upper side. make pulsegen-span-CORNER: 0.248 to 0.266 over bands 0 to 31 at all three corners.
   * - R2
     - A sampler strobed at the pulse centre nulls the ring's voltage there, not the injection's correction; an
       8 ps null error gives a −34 dBc spur.
     - Blocks rows
     - The sampler integrates p0 − p4 over the pulse and decides at its trailing edge.
     - make r2-tt (benches/r2_sweep.py), tt, 4.8 GHz. Before the sampler's inputs were gated the decisions balanced 23.6 LSB from the code of zero correction (limit 1.4 LSB). After it the null in the tile sits about 2.5 ps late. The sweep has not been run again. The loop bench's balance run now reads the null in the tile's core at every point (doc/loop.md): 4.1 ps (tt, 4.8 GHz), 18.2 ps (tt, 3.2 GHz) and 7.2 ps (ss_hot, 3.2 GHz) early of zero correction, against 0.7 ps, so the finding stays open (sampler-null).
   * - R3
     - The two injections ride on I's rising and falling edges through different devices, so rise/fall skew
       and mismatch make a spur at half the injection rate (3 ps gives −30.8 dBc).
     - Blocks a row
     - A signed trim in rx_i and a slow servo on the difference of the rise and fall decisions.
     - The loop bench's settling run (model) starts the trim at mid-code and shows the servo (rtl/skew_servo.sv) cancelling the worst I-path seed plus 2 ps of upstream skew. The transistor window starts from the settled trim and measures spur_half at that seed.
   * - R4
     - Shorting p0 to p4 is symmetric, so the ring can lock with p0 falling at the pulse, where the decision's
       sign is inverted and tracking runs away.
     - Blocks rows
     - A polarity comparator on p2/p6; injection is enabled only on p0's rising crossing and a wrong lock is
       slipped by half a period.
     - tests/loop_control_tb.sv (40 start phases at three code offsets, logic around a phase model), the behavioural loop from 0 and 150 ps (make loop-behavioural) and the loop bench's settling run (model, polarity search from the ring's held phase) lock on the rising crossing. The transistor window starts in lock and checks pol at every injection. Transistor runs from several start phases are not run. The logic bench's cold start locks with p0 rising from 16 ring phases at 300 MHz and 8 at 200 MHz (model).
   * - R5
     - The first bench plan needed over 490 CPU-minutes and a ring bench over signoff's 30-minute limit.
     - Blocks rows
     - Each bench simulates only what its rows judge; a point stays under 20 minutes.
     - The CPU of every bench point is in doc/loop.md and CI's wall time in the README.
   * - R6
     - Stepping a band and re-centring the code jumps the frequency by up to 2 %, outside the locking range.
     - Blocks lock in use
     - Shift the code by the measured band step, keeping the fraction; the DAC's gain select holds its range.
     - rtl/loop_control.sv shifts the code by the band step measured in search, corrected for the band ratio,
       and keeps the fraction. The logic bench's -40 to 125 °C ramp and back (0.24 %/µs) makes three hand-overs
       up and two down with the ring at most 2.5 ps off the injection and no loss of lock (model). R6's 8 % in
       20 µs was not run.
   * - R7
     - Normalising tracking by the DAC gain alone leaves the bandwidth proportional to 1/IL, spread 2.5 to 3.2
       times over corners.
     - Costs margin
     - R1 holds IL within ±20 %; the gain is normalised on the phase per LSB measured in acquisition.
     - After acquisition the logic pulls the code until the ring slips and takes its tracking step as 15/32 of
       the LSBs pulled (the reach), so the step follows beta times the locking range. The model bench read 0.76
       to 1.29 MHz and 0 dB of peaking at the six points in run J (track_bw, model); run G, before
       the change, read 1.35 to 2.07 MHz. Linearised at the error that the budget itself gives (M3), run K
       reads 0.036 to 0.115 MHz, which waits on the jitter row. A slew boost on runs of agreeing decisions holds
       the logic bench's temperature ramp. The locking range forced to ±1 % and ±3 % has not been run.
   * - R8
     - Reading the divider state at ck_ref when it may be changing lets lock rise in 7.6 % of windows.
     - Blocks lock in silicon
     - A Gray-coded count in the divider's domain, snapshotted and synchronised.
     - rtl/divider_count.sv and rtl/sourcelock_logic.sv. The logic bench sweeps the divider's delay over a ring
       period in 5 ps steps with 8 ps of jitter and metastable first flops, and holds 10^4 cycles at 300 and
       200 MHz without a loss of lock (model).
   * - R9
     - A 1 µs reference loss starts a search whose probe frequencies are forwarded down the array.
     - Breaks array coherence
     - Keep band and code and re-qualify; search only on a 0.5 % count error; park the forwarded clocks.
     - The logic bench drops the reference for 2 µs: the band stays, no search runs, the forwarded period stays
       within 0.03 %, and a 3 % frequency step restarts exactly one search (model).
   * - R10
     - The search ends ±0.5 % off, outside a ±0.5 % locking range at ff_cold, 3.2 GHz, and bang-bang tracking
       gives no pull-in while the ring beats.
     - Blocks lock_time
     - R1's locking range of at least ±1 %, and longer counts on the last search steps (±0.15 %).
     - The search ends within ±0.1 % with 64-cycle counts on its last five bits in the logic bench (model); the
       ff_cold case at 0.5 % is not run. The locking range itself is open (L5).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - In lock, the divider's edge used for the lock snapshot can fall on ck_ref's capture edge, so captures
       read 0 or 2 and a locked tile restarts its search.
     - Blocks lock in use
     - On entering qualification, snapshot on whichever divider edge is farther from capture, and hold it.
     - Three copies of the divider count, the farthest from capture chosen on entering qualification and held
       while the position read from st stays within one step. The logic bench locks at all 16 divider positions
       at 300 and 200 MHz with jitter and delay (model).
   * - C2
     - A short loop run preset at zero detuning measures the phase before tracking has walked to the sampler's
       balance point, so phase error and spur can pass falsely.
     - Hides a row
     - The transistor window starts 5 LSB off the level the model settled at and calls the loop locked only with
       decisions of both signs among the rising and among the falling injections separately (L4).
     - The loop bench's judgement (tests/test_loop.py checks the decision reads) and make r2-tt.
   * - C3
     - An even ring can power up with equal levels in each pair, a state every inverter satisfies; injection
       doesn't break it.
     - Blocks start-up
     - ring's en low holds p0 and p7 low so the pairs start opposite; released by the logic.
     - make ring-start-tt, -ss_hot, -ff_cold: from equal pair levels the ring oscillates after release at every corner and point tried. With en low the ring now holds at band 0, 20 and 31 (L8).
   * - C4
     - A ±4 ps trim can't cancel the 8 ps worst-seed skew plus 2 ps from the upstream tile; the residual gives
       −32 dBc at half the injection rate.
     - Blocks a row
     - rx's trim has seven bits, at least ±11 ps at every corner in steps of 0.4 ps or less.
     - At rx's output (make rx-CORNER, schematic) the trim spans +18.3/-17.7 ps at tt, +31.3/-30.0 ps at ss_hot and +12.0/-11.8 ps at ff_cold, with steps up to 0.38 ps at tt but 0.64 ps at ss_hot, over the 0.4 ps budget (rx-trim). At the injection instants (worst I-path seed, 4.8 GHz, a one-off script over Tile.injection_skew that is not committed) it spans 39.8, 64.2 and 26.5 ps at tt, ss_hot and ff_cold, so ±11 ps holds there. The loop bench measures the worst seed's curve at five codes at every point and runs spur_half with 2 ps of upstream skew of the worse sign.
   * - C5
     - Parking the forwarded clocks during a search with an unretimed gate can send a runt or swapped I/Q edges
       to the next tile.
     - Corrupts the next tile
     - A park gate retimed by the divider: park each output while it is low, release so a whole I pulse comes
       first.
     - fwpark (analog/fwpark.sp) samples park on Q's falling edge. The codes bench toggles park 16 times over
       the divider's phases with no runt or I/Q swap on the forwarded clocks at tt, ss_hot, ff_cold and both
       crossings (schematic, development runs); the whole deck holds park low (review-c5). The logic bench tests the logic's park with the model's
       retimed gate at all 16 divider positions.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - idac's bit buffers are one fin each, so at the major carry bit 8 switches 0.2 to 0.5 ns after the low
       bits and the ring takes a phase hit near 10 ps.
     - Blocks a row
     - Unary upper bits with tapered buffers, every code bit retimed midway between injections.
     - The codes bench measures ck0's phase step at 16 DAC carries each way: +5 to +33 ps on today's idac
       (schematic). A retimed idac with unary upper bits read up to 1.13 ps at tt but is not in the tree
       (review-l1, doc/failures.md).
   * - L2
     - The sampler's 3-sigma offset and its late nominal null leave a null error of 5 to 6 ps, so spur_inj
       reaches -33 dBc, and the seeds' nulls come from a bench without the ring's short.
     - Blocks a row
     - Cancel the offset in the loop (chopping or a start-up calibration) and measure the seeds in the tile's
       own conditions.
     - A start-up calibration (cal ties both gm inputs to p0, a six-bit capacitive trim, a SAR in the logic);
       chopping was not chosen, because a bang-bang sampler chopped without noise larger than its offset gets a
       dead zone as wide as the offset. benches/sampler_offset.py calibrates the 32 seeds as the logic does:
       residual 3-sigma 1.79, 2.63 and 1.16 ps at tt, ss_hot and ff_cold against 1.5 ps (schematic, ideal ring
       phases). The loop bench runs its worst calibrated seed with the found code, and its balance run measures
       the null against zero correction in the tile with the ring's short at every point: 4.1 ps (tt, 4.8 GHz),
       18.2 ps (tt, 3.2 GHz) and 7.2 ps (ss_hot, 3.2 GHz) early, far over the plan's 0.7 ps (review-l2,
       sampler-null). spur_inj at the worst seed in run K: -48.6 and -39.7 dBc at tt and ss_hot 300 MHz,
       -42.1 dBc at ss_hot 200 MHz, but -22.1 dBc at tt 200 MHz and -14.7 and -15.2 dBc at ff_cold, the points
       with beta above 1 (review-m6).
   * - L3
     - The mismatch copy drew one offset a device line, so a transistor written as parallel lines averaged its
       draws.
     - Hides a row
     - One draw a transistor: parallel lines on the same four nodes and model share it (benches/mismatch.py).
     - tests/test_mismatch.py: a transistor split into lines, or with drain and source swapped, keeps its draw.
       The loop bench's seed sets run under the rule.
   * - L4
     - A short loop run preset at zero detuning can hold both decision signs while the code stands still, the
       rise and fall injections pulling apart.
     - Hides a row
     - The transistor window starts 5 LSB off the model's settled level and needs both signs among the rising
       and among the falling decisions separately; the servo's convergence is shown in the settling run.
     - benches/loop.py (window and settle), tests/test_loop.py and tests/test_tile_model.py.
   * - L5
     - The locking range is +1.77/-1.01 % at 4.8 GHz and +2.71/-1.25 % at 3.2 GHz at tt, wider and lopsided,
       and untested at the other corners.
     - Costs margin
     - Switch injection segments with the coarse band or size the pulse to hold ±1 to ±1.5 %.
     - make il-range-CORNER (benches/il_range.py) at tt, ss_hot and ff_cold: ss_hot 4.8 GHz +0.36..0.74/
       -0.51..1.08 %, ff_cold 4.8 GHz +1.53..3.06/-1.02..1.51 % (schematic), with the single gate whose
       conductance spreads 2.15 times over the corners. The switch is now four resistor-limited segments, three
       of them switched in by comparators on ictl (M6). On commit 1f815a1 (schematic, make il-range-4g8-CORNER
       and one point each near −0.8 % through benches/il_range.py) the range at 4.8 GHz locked at +0.997 and
       −0.821 % at tt, +1.011 and −0.814 % at ss_hot and +1.525 and −0.827 % at ff_cold, and missed at +1.415
       and −1.038, +1.268 and −1.069, +3.048 and −1.002 %. The slow side sits between 0.82 and 1.0 % and the fast
       side at ff_cold above 1.5 %, so the ±1 to ±1.5 % window is not held (review-l5). At 3.2 GHz (commit
       67ae696, make il-range-3g2-CORNER and one point near −0.8 % at ss_hot and ff_cold) it locked at +1.486
       and −1.006 % at tt, +1.000 and −0.798 % at ss_hot and +1.502 and −0.506 % at ff_cold, and missed at
       +2.993 and −1.490, +1.224 and −1.029, +2.991 and −0.806 %: ff_cold's slow side at 3.2 GHz lies under
       0.8 %. R1 stays open with it.
   * - L6
     - A loop point took 40 to 75 CPU-minutes and the whole signoff run 91 minutes.
     - Blocks CI
     - The loop bench settles on the model fitted at the corner, then runs ten reference cycles of the whole
       transistor tile from the settled state.
     - The CPU of each bench point in doc/loop.md, CI's wall time in the README. Run K's loop points cost 47.7 to
       65.9 CPU-minutes and its `.ci/run` took 89.9 minutes. With KLU in the I-path decks and a quicker operating
       point search in every deck, run L's (commit 2b78af6) cost 35.9 to 58.7 CPU-minutes, and its `.ci/run` took
       75.9 minutes. Run M (commit 22a6037) runs the sampler seeds beside the I-path decks and the codes bench's
       two decks at once, with a balance sweep two injections shorter: 34.0 to 56.1 CPU-minutes a loop point and
       75.2 minutes of `.ci/run`, still over both aims (bench-time).
   * - L7
     - At ss_hot band 16 sits wholly below band 15, so a binary search lands in a band that can't reach.
     - Blocks rows
     - Bands that rise and overlap by 10 % at every corner.
     - Capacitor steps 0.8 times as large. Row band_overlap (ring bench): 32 %, 53 % and 23 % at ss_hot, tt and
       ff_cold in development runs. At ss_hot band 16 still starts below band 15 at code 0: the logic's binary
       search ends on a rising pair, measures a neighbour across a coarse step and holds a hand-over into it when
       it is out of order (logic bench, scenario order).
   * - L8
     - With en low the ring keeps running at band 20 and 31, code 511, at every corner.
     - Blocks start-up
     - en also cuts the ring's current, so the holds fight nothing.
     - en low empties the held sides' header nodes. make ring-start-CORNER holds the ring at band 0, 20 and 31
       (p0 at 54 mV or less) and starts it at tt, ss_hot, ff_cold and both crossings; the ring bench's band ends
       moved 0.37 % or less (schematic).
   * - L9
     - At ff_cold rx's trim moves the injection skew 0.105 ps a code (±6.7 ps), short of ±11 ps.
     - Blocks a row
     - More trim range where it is weakest, the input stage's edge.
     - No change made: the span at the injection instants is 26.5 ps at ff_cold (see C4); the narrow range came
       from extrapolating the slope near mid-code, and the loop bench now measures the curve at five codes. The
       step over budget at ss_hot and the wrong-way major carry under mismatch stay open (rx-trim). rx's input
       stack no longer floats at -40 C; re-measured at ff_cold with the loop bench's four-copy trim deck the span
       is 26.7 ps (+13.2/-13.6 ps, worst seed 4).

Review of the corners round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The logic calibrates the sampler with the ring stopped, so p0 sits near 0.1 V, the gm pair is off and the
       SAR nulls the comparator alone, while the offset bench calibrates with p0 crossing mid-rail. Seven tt
       seeds found codes 6 steps apart between the two conditions.
     - False figure
     - Calibrate with the whole path working as in normal operation, and have the offset bench follow the
       chip's own sequence.
     - The logic calibrates after the band search, with cal turning the injection on and 16 cycles for the ring
       to lock at the code found, since the same inj pulse gates the sampler (doc/logic.md). The logic bench
       checks that no SAR or check decision is taken with ring_en low or the ring over 10 ps off its lock, which
       the old sequence fails (failures 0 of its scenarios on commit 03a0369, model). The offset bench calibrates
       with p0 crossing mid-rail and a copy of the ring's short (commit 8e3445d: residual 3σ 1.72, 2.59 and 1.42 ps
       at tt, ss_hot and ff_cold, 4.8 GHz, schematic). The co-simulated transistor run of the chip's calibration
       (``make sampler-cal-cosim``, seed 1, tt) is built but did not finish in 2.3 CPU-hours (review-m1).
   * - M2
     - The loop bench reads p0's crossing inside the short, where the switch pins p0 near mid-supply; the
       free-running crossings that the outputs carry lie 4 to 18 ps away at tt.
     - False figure
     - Read the phase error from the free-running crossings between injections, carried to the injection
       instant, as the step response does.
     - The window reads each injection's phase from a line through p0's rising crossings two to six ring
       periods after the injection before, carried to its centre, as the step response does. tests/test_loop.py
       runs a synthetic ring pinned inside its pulses and offset by +6 and −4 ps outside them. Re-reading two
       finished tt 300 MHz whole decks (commit 2108d85, schematic) gave phase_err_ps 13.83 in place of 4.14
       (loop bench) and 13.52 in place of 4.32 (skew bench). The window's check of the DAC's sign now reads the
       same free-running phase a cycle: inside the short, run L's tt 200 MHz window stood at 4.1 to 4.8 ps
       whatever the code and read dac_right false (tests/test_loop.py, doc/failures.md).
   * - M3
     - The tracking bandwidth is linearised at 1 ps of sampler-input error, where the budget's own jitter is
       9 to 17 ps and gives 0.05 to 0.13 MHz.
     - False pass
     - Linearise at the rms error that the budget gives at the sampler's input, solved with the jitter.
     - bw_mhz, peaking_db and jitter_ps come from σ_e solved with the loop over the whole band to f_inj/2, and
       the 1 ps figures stay as extra prints (tests/test_model_bench.py checks the solution against its own
       integral). A development run at tt, 300 MHz read σ_e 15.0 ps and track_bw 0.058 MHz against 0.89 at 1 ps
       (model, schematic fits), and ff_cold 200 MHz 19.8 ps and 0.044 MHz; track_bw is on the open list with
       the jitter row it waits on.
   * - M4
     - The transistor window takes the phase step in the acquisition gear and the model in the tracking gear,
       so the comparison holds 6 to 18 % of gear difference.
     - False figure
     - Both steps in the same gear from the same state.
     - The window's logic goes to the tracking gear on the edge after the window, the gear the model takes
       its step in. tests/test_loop.py runs the model against itself in the two gears (over 10 % apart) and
       checks the window's presets. At ss_hot, 300 MHz (commit fb6deda, schematic, development run) the error
       stayed at 40.1 %: the window's code still climbs before the step and the baseline carries that drift
       on (step_agree, doc/failures.md).
   * - M5
     - A sampler offset past the trim's reach ends the SAR at a rail, and lock follows with no status bit.
     - Costs margin
     - Detect a rail code or a missing sign at the code's neighbour, report it and retry.
     - After the SAR the logic holds the code found and its neighbour for four cycles each, and sixteen
       decisions of one sign set status bit 5 and retry the calibration after 1024 cycles, up to three times;
       lock is not held back, because the ring still runs at 16 f_ref with the rest of the offset tracked in.
       The logic bench's scenario saturated offers +20 and −20 ps (bit 5 from the first check, three retries,
       otrim at its rail, lock at 16.5 µs) and +20 ps that comes to +10 ps during the first wait (one retry, bit
       cleared); failures 0 of 51 in `make logic-bench` on commit e495a69 (model). A part out of trim thus
       locks after the 10 µs cold start.
   * - M6
     - beta runs from 0.44 to 1.22 over the six loop points, and the tile's null sits 2 to 54 ps from zero
       correction, farther where beta is larger; tt 200 MHz does not lock.
     - Blocks rows
     - An injection switch whose strength follows the ring, beta within ±20 % of one design point, the locking
       range at least ±0.8 % on both sides, and the balance run with the receivers in it.
     - The switch is four segments, each a switch between two rs resistors, one always on and three enabled by
       comparators that copy the ring's header on ictl, so the correction follows the ring's drive rather than
       the corner (analog/ring.sp, doc/failures.md "Locking range over corners"). The model bench (schematic
       fits, ``signoff sim ... model --corner C --at fref=F``, commit 1f815a1, ff_cold 200 MHz on aac85ca, the
       five others within 0.005 of it) read beta 0.682, 0.819 and 0.698 at tt, ss_hot and ff_cold, 300 MHz and
       0.824, 0.600 and 0.821 at 200 MHz: 0.60 to 0.82, within ±16 % of 0.71. Its locking range, slow and fast
       side: 0.92/1.12, 0.88/1.30 and 0.89/1.59 % at 300 MHz, 0.97/1.75, 0.91/1.02 and 0.83/1.42 % at 200 MHz.
       The balance run drives the tile's receivers and XOR from the references and reads the rising and falling
       injections apart. In run L (commit 2b78af6, schematic) it read the tile's beta at 0.90, 1.06, 0.84, 0.79,
       0.90 and 0.88 (tt, ss_hot, ff_cold at 300 and 200 MHz) and the nominal null 4.3, 18.0, 5.5, 6.0, 10.3 and
       23.2 ps early of zero correction, and tt, 200 MHz lost lock with corrections of the wrong sign read inside
       the short. Read from the free-running phase (M2), every point locks in run M (commit 22a6037), with the
       same balance runs. The null sets spur_inj, 20 log10(f_out beta |null|) within 2.3 dB at every point
       (doc/loop.md), so the finding stays open (review-m6, doc/failures.md "Segmented injection switch in the
       loop").
   * - M7
     - The whole deck stops on "Timestep too small" at ff_cold before the bench repeats it at a finer step, and
       signoff voids the run, so no ff_cold loop row has been judged.
     - Blocks rows
     - Load the remaining bare nodes so the deck runs clean at its first step.
     - The nets from the tile to the logic (dec, pol, ck_ref and the divider's state bits) carry their wire
       load in the assembly and the logic's input pins in the whole deck, and tests/test_bare_nodes.py checks
       that every driven net of the blocks and of the whole deck has a capacitor. At ff_cold the whole deck
       and the balance run take 2 ps at their first attempt, because the 200 MHz deck still stopped at 3 ps
       with no bare node left to blame. Development runs on the branch judged both ff_cold points with no
       stop or repeat (locked 0, for the null, M6). In run K (commit cd5cef6) both ff_cold points were judged, with no
       stop or repeat: locked 1, phase_err_ps 4.19 and 7.15, spur_inj_dbc −15.2 and −14.7 (open). Run L (commit
       2b78af6) judged them again with no stop: locked 1 at both, with the balance runs' operating points found by
       ngspice's own search after the quick one found none.
   * - M8
     - The noise of bias and idac on ictl sets the jitter at 9 to 17 ps against 4 ps.
     - Blocks a row
     - A filtered bias that holds its operating point at every corner, and the rest of ictl's noise cut to the
       budget.
     - Not fixed yet: row jitter (model bench) is on the open list with its attempts in doc/failures.md.

Review of the segmented injection and the free-running reads
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The transistor window calls the tile locked on its cycle count, polarity, decision signs and the DAC's
       sign, none of which involves the injection. A ring steered by its code alone passed in 16 of 60
       emulated variants.
     - False figure
     - The window fits beta and each kind's zero from the phases before and after every injection after its
       first cycle, and is locked only where beta lies within ±30 % of the balance run's and the injections
       leave the ring nearer zero correction, in the mean (benches/loop.py, ``window_rule``). The bench prints
       window_beta.
     - tests/test_loop.py replays the rule on a ring steered by a one-LSB acquisition gear: with β = 0 it meets
       every earlier condition and reads unlocked, with the balance run's β it reads locked, and half or twice
       that β is refused. Run P (commit 8f01e43, loop bench, schematic): window beta 0.710 to 0.999 over the
       six points, within 14 % of each balance run's (0.768 to 1.064), and every point locked.
   * - N2
     - phase_err_ps averages the phase each injection meets, the end of the drift, while the outputs carry a
       phase about beta·|null|/2 later.
     - False figure
     - phase_err_ps is the mean offset of every free-running crossing of p0 from the grid of injection
       instants, (R − 1)/2R of the way from the phase an injection leaves to the phase the next one meets
       (benches/loop.py, ``carried_phases``).
     - tests/test_loop.py reads a synthetic sawtooth of known mean, drift and correction in both directions.
       Run P (commit 8f01e43, loop bench, schematic): 13.98 to 25.35 ps over the six points, where the phase
       the injections meet gives 10.92 to 27.20 ps (README, phase_error on the open list).
   * - N3
     - The sampler weighs its gates flat over the pulse, while zero correction follows the ring's sensitivity
       and trails the pulse centre by 0.06 to 0.11 of a period, so the null sits 4 to 23 ps from it.
     - Design
     - Zero correction at the pulse centre, and a null loop on skipped injections that steers the sampler's
       trim.
     - Not built yet (review-n3, review-m6, sampler-null).
   * - N4
     - The segment comparators on ictl trip inside the operating range with no latch, so a drift or a
       hand-over steps beta while locked.
     - Design
     - Latch the segment enables at the end of the search and at each hand-over.
     - Not built yet (review-n4). The new bias moved ictl at band 16, code 256 to 0.210 V at ss_cold and
       0.310 V at ff_hot, so the trip points' comments in analog/ring.sp, written at the old corners, are out
       of date.
   * - N5
     - The ΣΔ dither toggles idac's major carry at mid-code.
     - Design
     - The dither bit drives a one-LSB leg of its own in idac (port d), and the binary bits carry the integer
       code alone (rtl/tracker.sv, analog/idac.sp). The acquisition gear still steps the binary code.
     - Codes bench, a deck toggling d at band 16, code 255 (schematic): 0.33 to 0.34 ps on ck0 at tt, ss_cold
       and ff_hot (commits c279235 and e74db82) against 22 to 31 ps for the major carry. ``make loop-dither``
       at ff_cold, 300 MHz, the level held at 255.5 in the tracking gear (commit 3abbe6f, schematic, doc/loop.md):
       spur_half −47.5 dBc, and −46.8 dBc with the level at 255.0 and the dither low.
   * - N6
     - The ring runs faster hot, so ss at 125 °C and ff at −40 °C were not its extremes. At ff, 125 °C no band
       reached 3.2 GHz.
     - Blocks rows
     - The corners are ss_cold and ff_hot, and the other diagonal is the crossings make target. The bias's PTAT
       core became an rvt diode against an slvt device, whose work functions differ by a fixed step, so the
       current falls 5 % from 25 to 125 °C where it rose 1.4 times (analog/bias.sp).
     - Ring bench at commit b03ea96 (`signoff sim ... ring`, schematic): 1.927 to 8.667 GHz with 45.9 %
       least overlap at tt, 1.429 to 6.694 GHz with 67.6 % at ss_cold and 2.762 to 11.065 GHz with 36.8 % at
       ff_hot, with no deck stopped. Every row at the new corners in CI (README).
   * - N7
     - A band hole at a coarse current step between the corners: at tt, −40 °C band 23 topped out below band
       24's start.
     - Blocks rows
     - The bias above, idac's step-0 leg cut to 10 fins for bands 7 and 8 at ff, −40 °C, and presets that
       walk to the neighbouring band as the search does. The logic measures the coarse step beside the
       capacitors' step and shifts each hand-over by the step it crosses.
     - `make ring-sweep` at commit b03ea96 (doc/ring_sweep.md, schematic): all nine points cover 3.2 to
       4.8 GHz, the least overlap is 26.1 % (ff, −40 °C, bands 7 and 8). Bands 23 and 24 are out of order at ss,
       125 °C and at code 511 at ss, 25 °C, inside the rows (review-l7). The logic bench's coarse ramps hand
       over across bands 15 and 16 at 10 % overlap both ways with no loss of lock (doc/logic.md).

Wire loads doubled
------------------

ASAP7 draws no analog layout, so the layout step doubles the wire load on every local net, from 0.15 to 0.3 fF,
in a second configuration (signoff/wires.toml) that CI runs beside the main one. It repeats the ring's rows and
the loop's rows at 4.8 GHz. doc/wire_loads.md gives every row and block margin at both loads, from that
configuration's run, the main configuration's run and each block's shortest bench at both loads
(`make wire-loads`, `make il-range-wires`). The findings whose margins a wire load moves most are read there:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Id
     - Margin
     - Run at both loads
   * - R1
     - The pulse's share of the ring period and the locking range at both ends of the output range.
     - make wire-loads (pulsegen at 4.8 and 3.2 GHz), make il-range-wires.
   * - R2, L2
     - The sampler's nominal null in the tile, its 3-sigma offset after calibration and its decision time.
     - The loop bench's balance runs and sampler seeds in both configurations, make wire-loads (sampler).
   * - L1
     - idac's major-carry phase hit.
     - The codes bench at both loads (doc/wire_loads.md).
   * - L5
     - The locking range at the fast and slow ends.
     - make il-range-wires at tt, ss_cold and ff_hot.

Planted faults
--------------

Each fault is a patch in tests/faults that signoff applies to a copy of the project. The row it names must fail
on the copy and pass on the tree.

.. list-table::
   :header-rows: 1
   :widths: 22 40 12 26

   * - Patch
     - Slip
     - Fails
     - Run
   * - logic-calibration-sign
     - The sampler calibration reads its majority the wrong way round, so the SAR walks otrim away from the
       null.
     - logic_bench
     - Run K: failures 49 of 51 scenarios with the patch (logic bench, model); caught.
   * - capbank-sharp-gates
     - The capacitor bank's switch gates lose their filter, so a band step moves the capacitance ahead of
       idac's coarse current and the ring runs fast for a few cycles.
     - no_glitch
     - Run K: runts 33 at tt and 30 at ff_cold with the patch, 0 at ss_hot (codes bench, schematic); caught.
   * - idac-fixed-reference-leg
     - The fixed leg of idac's DAC reference (Ngf) has its drain on the step-2 leg's switch node, so below
       band 16 the fine DAC keeps a fifth of its reference current at gain select 1.
     - lock_time
     - The logic climbs from gain select 0 to 3 at 200 MHz: 10.385, 10.68 and 10.46 µs at tt, ss_hot and
       ff_cold against 8.775, 8.405 and 8.955 µs without it; 5.56 to 5.82 µs at 300 MHz either way (model
       bench, schematic fits, commit e14de11 with the patch on a copy, development runs). Run K: lock_us 10.435, 10.73 and 10.51 µs at tt, ss_hot and ff_cold, 200 MHz, with the patch; caught.
