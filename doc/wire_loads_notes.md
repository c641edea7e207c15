## Largest moves

This section is written by hand from the tables above as they stood with the main configuration's run P (commit
8f01e43), the doubled-load configuration's run Q (commit 7aef91a, its ring and loop at 300 MHz), the doubled-load
loop, skew, model and codes runs on commit 9246487 and the block runs named in the run column. The locking range
had been read at 4.8 GHz only.

The ring loses 7 % of its top frequency at every corner (8.67 to 8.08 GHz at tt, 6.69 to 6.23 at ss_cold) and the
least overlap of adjacent bands falls from 45.9 to 29.0 % at tt and from 36.8 to 24.0 % at ff_hot, still over twice
the 10 % limit. The wire capacitors on p0 to p7 and on each stage's inner nodes are fixed, so they take a larger
share of the smaller banks' capacitance and compress the top bands more than the bottom ones.

The largest move is div16's top clock, which falls by about a third at every corner (23.5 to 16.1 GHz at tt, 18.9
to 12.8 GHz at ss_cold, 28.0 to 19.7 GHz at ff_hot). Its TSPC stages are built of one-fin devices, and each
internal node (x, a, y, b, q, z, w of every stage) carries its own wire capacitor, which at 0.3 fF is comparable
with the devices' own load. The divider still runs at 1.6 times the plan's 8 GHz or more.

The sampler's decision slows by about 30 % (74.6 to 96.8 ps at tt, 60.9 to 79.2 ps at ff_hot). The StrongARM's
latch nodes d_op and d_om and its inner nodes d_xp and d_xm are loaded by one-fin units, so the wire capacitor
there sets most of the regeneration time constant. The decision still comes more than 1.5 ns before the next
injection. At ss_cold the bench gave no decision time at either load (doc/failures.md, "Sampler bench at ss_cold").

rx's largest trim step grows from 0.398 to 0.439 ps at tt, 0.518 to 0.653 ps at ss_cold and 0.398 to 0.421 ps at
ff_hot, so tt and ff_hot now exceed the 0.4 ps aim. The largest step is the carry from code 63 to 64. Each trim
leg's switched node (u0 to u6, d0 to d6) carries one wire capacitor whatever the leg's width, so a carry that turns
six small legs against the large one moves more wire charge than one code asks for. The trim's reach moves by less
than 0.7 ps.

The ring needs one band more at every corner to reach 4.8 GHz (19 to 20 at tt, 25 to 26 at ss_cold, 12 to 13 at
ff_hot) and up to two at 3.2 GHz, since the wire capacitors on p0 to p7 and on the stages' inner nodes add to the
bank's. With the ring's nodes heavier and the injection switch unchanged, the injection's reach falls. At 4.8 GHz
the locking range below f_out drops from 0.990 to 0.797 % at tt, under the 0.8 % aim, though
that edge is read pessimistically by the search's six-cycle test (doc/failures.md, "IL range bench"), and from 0.917 to 0.856 % at
ss_cold and from 1.032 to 0.970 % at ff_hot, and the model's one-sided range falls by up to 0.11 % at ss_cold. On the new bands the sampler's null in
the tile at 3.2 GHz moves from -18.0 to -27.9 ps at tt and from -19.9 to -11.6 ps at ff_hot. The loop's rows at 200
MHz follow the null: spur_inj moves from -23.8 to -21.3 dBc at tt and from -25.6 to -32.3 dBc at ff_hot, and
phase_error by -3.7 ps at tt and +2.0 ps at ff_hot. The skew row at tt, 300 MHz moves from 15.0 to 12.0 ps and now
meets its limit. At 300 MHz the injection spur at tt moves from −35.6 to −30.2 dBc and now misses, and at
ss_cold from −32.8 to −30.1 dBc, while ff_hot improves from −37.0 to −42.9 dBc. The phase error at 300 MHz moves by
less than 1.1 ps at every corner and still misses only at ss_cold (19.1 ps).

The pulse's share of T_out falls by 2.4 to 3.3 % at every point, well inside ±15 %, as the ring's period grows with
its nodes' wire load a little more than the replica stages' delay does. The jitter estimate falls by 0.2 to 1.8 ps,
which we read as more filtering of the bias and DAC noise on ictl by the wire capacitors on idac's and bias's
nodes; we do not count on it. fwdrv's edge and skew and idac's major-carry hit move by less than
0.5 ps, and the loop's power by at most 0.026 mW (ff_hot, 4.8 GHz).
