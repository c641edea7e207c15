# sourcelock blocks and ports

Every block is one subcircuit in `analog/NAME.sp`, named as its file, with `vdd vss` as its last two ports.
Digital controls are CMOS levels (0 or vdd) driven by the logic. A bus is split into single-bit ports, least
significant bit first. The assembly `analog/sourcelock.sp` wires the blocks together and is never listed as a cell.

## Conventions

- Devices are BSIM-CMG instances whose names start with N, one device a line, for example
  `Nn1 out in vss vss nmos_rvt l=20n nfin=2`. Gate length is always 20 nm and fins are whole; a longer channel
  is a stack. Mismatch runs append `delvtrand=...` to these lines, so keep each device on one line.
- Every local net carries its wire load, `Cw_NET NET vss {cw}`.
- Ideal resistors are scaled by `{rs}` and ideal capacitors by `{cs}`.
- No ideal source, switch, delay or amplifier inside a block.

## Ports

| block | ports (before vdd vss) | notes |
|---|---|---|
| rx | in out t0 t1 t2 t3 t4 t5 t6 | two inverters, no static current; t[6:0] is an offset-binary rise/fall trim, 64 = middle; a higher code makes the rising output earlier relative to the falling one; range at least ±11 ps at every corner; largest step at most 0.4 ps at tt and ff_hot and 0.52 ps at ss_cold (rx bench, commit 1fe0e55), 0.67 ps at ss_hot (crossings run, commit 9024d8b), all schematic (rx-trim) |
| xor2 | a b y | symmetric XOR, matched rising-output paths; a = I, b = Q |
| pulsegen | x en ictl b0 b1 b2 inj smp stb | inj: a pulse on each rising edge of x while en is high, two replica ring stages wide (about T_out/4); smp rises at the pulse centre and stb at its trailing edge, on every edge of x whether en is high or not; both fall before the next edge of x |
| ring | inj en ictl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 | four pseudo-differential stages; p(k+4) is the complement of p(k), p(k+1) lags p(k) by T_out/8; inj high shorts p0 to p4; en low holds p0 low and p4 high so the ring can't sit with equal pair levels; frequency rises as ictl falls |
| capbank | n b0 b1 b2 | switched capacitor on one ring or replica node; a higher code means less capacitance |
| idac | c0 c1 c2 c3 c4 c5 c6 c7 c8 d g0 g1 k0 k1 iref ictl | fine current code c[8:0], dither d (a leg of one LSB beside the binary legs, for the tracker's sigma-delta bit), gain g[1:0], coarse current k[1:0] (band bits 3 and 4); ictl is the gate voltage of the diode-connected PMOS that carries the total current; the ring and pulsegen mirror it |
| bias | iref en | sources the reference current into idac's iref; en high runs it, with its own start-up |
| sampler | p0 p4 p2 p6 inj smp stb dec pol cal o0 o1 o2 o3 o4 o5 | dec: sign of p0 − p4 integrated over the inj pulse, decided at stb; pol: p2 < p6 read at smp (p0 rising at the pulse); both held from their strobe until the next one; cal high ties both gm inputs to p0, so dec shows the offset alone; o[5:0] (otrim) is the offset trim, 0 the most positive offset and 63 the most negative |
| div16 | clk rst_n i q s0 s1 s2 s3 s4 s5 s6 s7 | eight-stage TSPC Johnson counter; i = s0, q = s4 buffered, so q lags i by a quarter of the divided period |
| outbuf | in out | ring phase into 10 fF |
| fwdrv | in out | forwarded clock into the 100 fF, 1 nH (0.5 Ω), 100 fF bond model and the next tile's rx |
| fwpark | park i q gi gq | parks fwd_i and fwd_q low: park is sampled on Q's falling edge, so pulses stay whole and I leads after a release |

## Signs

- Band b[2:0] goes to the capacitor banks of the ring and of the pulsegen replicas, band bits 3 and 4 go to idac
  as k[1:0]. A higher band code always means a higher ring frequency. A higher DAC code means a higher frequency,
  and idac's d high adds one LSB to the code.
- dec = 1 means the ring is early (p0 already above p4 over the pulse), so the code must fall.
- pol = 1 means p0 rises at the injection. The logic enables injection only then.
- The logic reads dec and pol on ck_ref. The decision from the injection on I rising is read at the falling edge
  of ck_ref, the one from I falling at the rising edge.
