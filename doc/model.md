# The model bench and the noise budget

The model bench (`benches/model_bench.py`, with its arithmetic in `model/noise_budget.py`) measures the blocks
that the model needs on transistors at one corner and reference, then works out the jitter budget, the tracking
loop's bandwidth and peaking, and the injection-locking range. Every figure it prints is a model figure built on
those transistor runs. The jitter is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. The bench shares no result with any other bench and writes only in its own folder.
`fit_parameters()` returns the fits as a dict, so the loop bench can take them.

## Block fits

| fit | how it is measured |
|---|---|
| band and code | binary search of the band at mid-code for a free-running 16 f_ref, then one code 64 LSB towards the target; the band nearer the target at mid-code is taken, and the preset steps on to the neighbour while the code lies off the DAC, as the loop bench's does (doc/loop.md, Steps) |
| DAC gain (Hz an LSB) | the two codes of that band, four periods each |
| ictl and its step | operating points of bias and DAC at the code and 16 LSB above |
| ring ISF | 20 charge kicks of 0.5 fC into p0 of the free-running ring in one transient, three periods apart, each read as the lasting shift of the crossings of p0 − p4 |
| correction c(e) | 24 single injections through the pulse generator into the free-running ring, 2.5 to 3.5 periods apart, each read the same way |
| beta | the slope of c(e) between the two points that straddle its stable zero near the rising crossing (and near the falling one, for the other lock point) |
| noise of the ring | `.noise` with the eight ring nodes held at 16 points of the cycle, the current into p0 |
| noise of bias and DAC | `.noise` of ictl with the headers' gates as its load |
| noise of receiver and XOR | `.noise` of the I receiver and the XOR held at their trip point, referred to the input |

The bench runs its decks in three workers, each ngspice run one thread. The band search starts the runs it will
most likely ask for next, from the band table scaled by the bands already run, and takes only the results it asks
for, so it ends where the serial search does. The kick run and the injection run go one after the other, since
the injections are placed on the period the kicks measure. The ring's frequency runs use the ring, DAC, bias and
phase loads without the divider and sampler, which halves their cost. The kick and injection runs hold ictl at its operating point, so the DAC is out of them. The
injection phases are drawn from a fixed seed. Evenly spaced phases do not work, because each injection moves the
ring and the next one then lands on the same phase.

A kick at phase θ of the cycle gives the ISF h(θ) in seconds a coulomb. One injection that meets a ring early by
e gives the correction c(e), with e after the injection equal to e − c(e). At lock, c(e*) equals the detuning N·ΔT
of one injection interval, so the largest correction on each side of the stable zero, over N periods, gives the
one-sided locking range. The smaller side is printed as `il_range_pct`.

## Noise budget

Each node of the ring is taken alike, shifted by an eighth of a period, so the ring's white noise gives a timing
density of 8·⟨h²·S_white⟩/(2πf)² and its flicker 8·⟨h·√A⟩²/f/(2πf)², where S = A/f + S_white is the noise
current into p0 at each bias point. The noise of bias and DAC on ictl moves the ring's frequency through the
measured gain in Hz a volt (the DAC gain over ictl's step an LSB). The sigma-delta quantises the code at f_ref.
The receiver and XOR give the input-referred noise over the input edge's slope, whose white part is taken over
the edge's bandwidth and sampled at the injection rate. The pulse generator's replica stages are taken as a
quarter period of the ring's own white noise.

The loop is linear at the injection rate, with e = x_out − x_inj:

    x_out[k+1] = x_out[k] − β·e[k] + N·ΔT[k] + w[k]
    N·ΔT = −N·(K_dac/f_out²)·code,   code = K_bb·step·z^−3/(1 − z⁻¹)·e,   K_bb = √(2/π)/σ_e

The step is the tracking gear's 1/32 LSB a decision, and a decision reaches the code three injections later.
The ring's own noise and the frequency noise reach the output through (z − 1)/(z − 1 + β + C(z)), which is the
injection's high-pass (1 − z⁻¹)/(1 − (1 − β)·z⁻¹) with the tracking added. The injection path's timing reaches it
through (β + C(z))/(z − 1 + β + C(z)). The jitter is the output timing integrated from 10 kHz to 100 MHz, at the
point's own f_out, and the reference's own jitter is left out.

The bandwidth and peaking are those of the tracking path, L/(1 + L) with L = C(z)/(z − 1 + β), which is how the
ring's phase follows a reference phase sinusoid through the DAC. The bang-bang gain √(2/π)/σ_e is linearised at
the rms error σ_e that the budget itself gives at the sampler's input: every source shaped by the loop and
integrated over the whole band up to half the injection rate, solved together with the loop it linearises. The
jitter, bw_mhz and peaking_db all come from that solution. The bench also prints the figures with the sampler
linearised at the plan's 1 ps (`jitter_1ps_ps`, `bw_1ps_mhz`, `peaking_1ps_db`), which is where the tracking step
was designed. With ictl as noisy as it is today σ_e is about 15 ps and the bandwidth falls to about a sixteenth of
the 1 ps figure (0.058 MHz against 0.89 MHz at tt, 300 MHz, model bench on schematic fits, a development run of the
change), so track_bw waits on the jitter row.

## Cold start and the tracking step

lock_us is the logic's cold start on the chip model (`model/sv/chip.sv`, the testbench `tests/logic_tb.sv`), from
reset release to lock, the worst of four ring start phases. The chip model takes the corner's fits: a geometric
band table through the bands probed at mid-code, anchored at the chosen band, the DAC's gain an LSB, the
correction per injection and the locking range with the ring slow. The ring model's correction grows as beta
times the error up to a span of 8·il_slow/beta cycles and holds there, so its locking range is the one measured.

The tracking step that the loop's figures use is the one the logic took in these cold starts. The logic
measures its reach (the LSBs it pulls the code down before the ring slips) and takes its step from it
(doc/logic.md), in 2^-10 LSB of the DAC gain it chose. The bench converts that step to LSB of the fitted gain by
the chip model's ratio of the gains' LSBs, evaluates the loop at each step the four starts took, and prints the
largest jitter and peaking and the bandwidth farthest from 1 MHz, the geometric middle of the specification's
0.5 to 2 MHz. `bw_low_mhz` and `bw_high_mhz` give the spread, `track_step_lsb` and `track_step_high_lsb` the
steps. A start that never reaches the tracking gear fails the point. Everything else keeps the model's defaults (the receivers' delays, the sampler's
offset, the divider). A start that does not lock within the testbench's 15 µs leaves lock_us unprinted, so the
row fails. The bands are not geometric across the coarse current steps (at ss_hot they are not even in order),
so the band search in this run is easier than on the transistors.

## Results

Schematic transistor runs on the ASAP7 models for the fits, then the model, from the model bench of run P (the
fresh-clone CI run of commit 8f01e43 at the corners tt, ss_cold and ff_hot, with the bias whose current no longer
rises with temperature). The table is generated by
`python3 model/model_table.py build/signoff/sourcelock/spec/model --commit 8f01e43` from the points' printed
output, and the bandwidth is linearised at the rms error that the budget gives at the sampler's input (the column
beside lock time). The jitter row of the specification is judged at 300 MHz only. The bias and DAC set the jitter
at every point, and where beta is lower they weigh more, as S_y/(beta f_inj)^2 says.

At tt, 300 MHz the tracking bandwidth grows in proportion to the tracking step at this jitter. A development run
of the model bench's own functions (commit 4d3ccc0, schematic fits) read 0.058, 0.23, 0.47, 0.95 and 1.97 MHz at
1, 4, 8, 16 and 32 times the logic's step, with the jitter at 11.87 to 12.07 ps and no peaking. The step is left
as it is until ictl is quiet, since at the plan's jitter the same step ratio would put the bandwidth far above
2 MHz.

<!-- results: generated by model/model_table.py, do not edit by hand -->
| corner | f_ref (MHz) | jitter (ps) | bandwidth (MHz) | tracking step (LSB) | peaking (dB) | IL range (%) | beta | IL, ring slow (%) | IL, ring fast (%) | rms error at the sampler (ps) | lock time (us) | bias and DAC (ps) | ring white (ps) | ring flicker (ps) | receiver and XOR (ps) | DAC LSB (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 300 | 10.18 | 0.070 | 0.0135 | 0.00 | 0.92 | 0.68 | 0.92 | 1.12 | 12.5 | 5.80 | 10.17 | 0.39 | 0.031 | 0.03 | 1.680 | 396 |
| ss_cold | 300 | 5.00 | 0.116 | 0.0156 | 0.00 | 0.83 | 0.77 | 0.83 | 1.20 | 6.3 | 5.93 | 4.74 | 0.26 | 0.009 | 1.56 | 1.360 | 510 |
| ff_hot | 300 | 10.94 | 0.062 | 0.0123 | 0.00 | 1.01 | 0.74 | 1.01 | 1.05 | 14.1 | 5.78 | 10.93 | 0.42 | 0.021 | 0.01 | 1.982 | 301 |
| tt | 200 | 15.08 | 0.043 | 0.0135 | 0.00 | 0.97 | 0.82 | 0.97 | 1.75 | 17.7 | 8.71 | 15.06 | 0.62 | 0.040 | 0.04 | 1.170 | 348 |
| ss_cold | 200 | 12.77 | 0.048 | 0.0146 | 0.00 | 0.82 | 0.86 | 0.82 | 1.71 | 15.0 | 8.12 | 12.61 | 0.52 | 0.048 | 1.90 | 1.061 | 414 |
| ff_hot | 200 | 16.81 | 0.044 | 0.0100 | 0.00 | 0.81 | 0.65 | 0.81 | 1.47 | 18.8 | 7.86 | 16.79 | 0.75 | 0.039 | 0.02 | 1.370 | 362 |

Generated by `model/model_table.py` from the runs of commit 8f01e43.
<!-- end of results -->

### The corners ss_cold and ff_hot

The development runs below came before run N, at the corners ss_cold (ss, 0.665 V, −40 °C, R and C ×1.2) and ff_hot (ff, 0.735 V,
125 °C, R and C ×0.8). These points ran on the schematic by `benches/ngrun "python3 benches/model_bench.py"
--command --corner CORNER --param fref=F --out build/model/POINT`, one at a time, at the commits named. The CPU is
the bench's own sum of its ngspice runs.

| corner | f_ref (MHz) | commit | band, code | jitter (ps) | bandwidth (MHz) | peaking (dB) | IL range (%) | beta | lock time (us) | DAC LSB (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 300 | f66b5d9 | 28, 311.1 | 9.89 | 0.055 | 0.00 | 0.96 | 0.89 | 5.61 | 1.854 | 292 |
| ss_cold | 200 | 064d80b | 22, 271.5 | 23.02 | 0.025 | 0.00 | 0.97 | 0.89 | 8.42 | 1.190 | 493 |
| ff_hot | 300 | 7ef6965 | 4, 270.2 | 10.63 | 0.073 | 0.00 | 1.04 | 0.69 | 5.60 | 1.994 | 270 |
| ff_hot | 200 | 7ef6965 | none | | | | | | | | 106 (the whole command, which printed no sum) |

At ff_hot, 200 MHz the bench stops with "no band reaches 3.200 GHz at this corner: band 0 would need code -341",
since band 0 runs at 4.27 GHz at mid-code there. At ss_cold the binary search's first band (15) runs at 2.26 GHz
at mid-code, which the frequency run sized for 4.8 GHz does not time, so it is run again for longer. An earlier
run of the ss_cold, 300 MHz point at commit e27a341, which ran it again for 9.25 ns in place of 3.52, printed the
same figures in 513 CPU-seconds. As at the
older corners, the bias and DAC set the jitter (9.76 of 9.89 ps at ss_cold, 10.61 of 10.63 ps at ff_hot).

Before the bias had its filter, the bias and DAC dominated the budget by far, and in run G the jitter row was
over its limit at every corner (12.1, 8.9 and 10.1 ps at tt, ss_hot and ff_cold, 300 MHz). Their noise on ictl
is nearly white up to the pole of the DAC's decoupling capacitor, and the ring's headers turn it into frequency
noise at about 40 GHz a volt (tt, 4.8 GHz). Injection takes out frequency noise as a high-pass, so white
frequency noise S_y leaves a flat timing density S_y/(β·f_inj)² at the output up to the injection's pole, and
the decade from 10 to 100 MHz gave 11.4 of run G's 12.1 ps at tt. The ring's own devices give 0.3 to 0.8 ps,
and the receiver and XOR and the sigma-delta up to 0.4 ps each. An ngspice noise summary of run G's tt 300 MHz
DAC deck at 10 MHz put 88 % of ictl's noise in the bias (Np1, Rset, Nout, Nn1, Np2 and Nn2, mirrored up to the
ring's current) and 10 % in idac's reference diode. The next section describes the filter that now removes it.

Linearised at 1 ps (run J, before the bench moved to the budget's own error), the bandwidth row was met at every point, from 0.75 MHz (ff_cold, 300 MHz) to 1.28 MHz (ss_hot, 300 MHz), with
the four cold starts of a point within 6 % of each other. Where the tracking step was fixed in frequency, the
same fits gave 1.35 to 2.07 MHz, spread as 1/beta. With the step taken from the reach the bandwidth goes as the
span of the ring's correction, 0.088 to 0.129 cycles over the six points, and the pull's overshoot past the
locking range adds a few LSB more where the LSB is small. The logic's cold starts took 8.41 to 8.96 µs at
200 MHz, against 7.5 µs before the reach was measured. Peaking stays at 0 dB, because the loop crosses over far
below the injection's own pole and the decision delay. Linearised at the jitter that the budget gives instead of
1 ps, the bandwidth falls to 0.05 to 0.13 MHz.

The planted fault `tests/faults/idac-fixed-reference-leg.patch` puts the drain of idac's fixed DAC reference
leg (Ngf) on the step-2 leg's switch node, so in bands 0 to 15 the fine DAC keeps one of its five reference
units at gain select 1. At 200 MHz the fitted DAC gain fell from 1.18 to 0.30 MHz an LSB at tt (1.20 to 0.25
at ss_hot, 1.24 to 0.30 at ff_cold), the logic's gain search climbed from gain select 0 to 3 in every cold
start, and lock_time rose from 8.775, 8.405 and 8.955 µs to 10.385, 10.68 and 10.46 µs at tt, ss_hot and
ff_cold. The 300 MHz points lie in coarse step 2, where the leg is switched in, and read 5.56 to 5.82 µs with
or without it (model bench, schematic fits, commit e14de11 with the patch on a copy, development runs). An
earlier fault that tied the gate of the ring's injection PMOS to vdd moved only jitter and il_range once the
tracking step came from the measured reach, and it was removed.

## Limits of the estimate

The ISF is measured on p0 alone and used for every node, although stage 0 carries the injection switch and the
start-up hold. Flicker is combined as if every source at a node were one device, which is exact for a single
dominant device. The pulse generator is scaled from the ring, and the sampler's own noise is not included. The
correction comes from isolated injections into a free-running ring, not from a ring that has been locked for
many injections. Beta is a secant across the zero, and c(e) bends there, so it moves with the drawn phases. Three
sets of draws at tt, 300 MHz gave 0.69 to 0.75.
