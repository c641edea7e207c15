# Code changes and the forwarded clocks' park gate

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

## Bench

The codes bench (`benches/codes.py`, `make codes-CORNER`) runs the free-running ring with its capacitor banks,
idac and bias, the eight phase buffers, div16, the park gate and both fwdrv into the bond model and the next
tile's receiver inputs. The sampler idles without injection, so its input devices stand in for it.

A first run of 7.6 ns measures the settled periods of bands 16 and 15 at code 255 and the phase hit of one DAC
carry each way. The main run then makes 16 DAC major carries (255 to 256 and back) and 16 band steps between 15
and 16, which flip all five band bits and both coarse current bits. The changes come one period of x apart. We
make x's period a whole number of band 16's ring periods and a sixteenth (with f_ref at most 300 MHz) plus the
mean carry hit, so successive carries land a sixteenth of a ring cycle apart. The code inputs change 100 ps
before x falls, so the same run serves the present idac and one that retimes its bits on x. Throughout the run
park toggles 16 times, a divided period and a twelfth apart, so its edges walk over the divider's phases and
every park and release must take effect.

| figure | meaning |
|---|---|
| runts | pulses on ck0, ck90, ck180, ck270 or at either end of the bond of fwd_i and fwd_q narrower than 35 % of the shorter settled period of the bands around them (16 periods for the forwarded clocks) |
| iq_swaps | forwarded edges out of the order I rise, Q rise, I fall, Q fall, from the divider's reset through the run, at the pad and at the far end |
| phase_dev_ps | largest step of ck0's phase at a change, from lines through its crossings before the change and from 0.5 ns after it, positive when late |
| phase_dev_dac_ps | the same over the DAC carries alone |
| parks_missed | parks that did not hold the outputs for a divided cycle, and releases after which I did not rise within 1.4 divided periods |
| phase_gap_dac, park_gap | the largest share of a cycle that no DAC carry (ring phase) or no park toggle (divider phase) fell in |

## Results

Each figure below is from a schematic (transistor) run of `make codes-CORNER` on the working tree of this change,
with idac's present bits (no retiming). CPU is the two ngspice runs of the point.

| corner | runts | iq_swaps | phase_dev_ps | phase_dev_dac_ps | parks_missed | phase_gap_dac | park_gap | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 39 | 0 | -103.2 | 27.5 | 0 | 0.120 | 0.077 | 7.2 |
| ss_hot | 0 | 0 | -75.6 | 17.1 | 0 | 0.109 | 0.153 | 7.5 |
| ff_cold | not run to the end | | | | | | | 4.4 |
| ss_cold | 34 | 0 | -95.5 | 32.8 | 0 | 0.079 | 0.077 | 5.2 |
| ff_hot | 24 | 0 | -101.7 | 22.1 | 0 | 0.113 | 0.106 | 6.1 |

The forwarded clocks kept their order everywhere, and every park and release took effect whole, at the pad and at
the far end. The runts are all on the phase outputs, and in a development run at tt they all fell at the band
steps. A step from band 16 to 15 and back moves ck0 by about 100 ps (early one way, late the other) and there
left high pulses of 73 to 80 ps, against a limit of 35 % of the shorter period (80 ps). The DAC carries never made a runt, but each one costs ck0 between 5 and 33 ps,
late in both directions and more going down, against the 1 ps budget for a major carry (sourcelock
architecture, Blocks). Both stay open until the band step and the carry are mended in the ring's blocks.

At ff_cold ngspice stops on "Timestep too small" at band0 under trap within the first 1.2 ns, and again under
gear at 39 ns, at a band step, so the bench exits with an error there and ff_cold stays open. Putting 50 fF on
each stepped logic input did not help and was taken out again. The ff_hot run above still had it, which only
shapes the input edges.
