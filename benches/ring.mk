# ring, capbank, idac and bias benches, and the R2 sweep of the whole tile

RING_CORNERS := tt ss_hot ff_cold
RING_TUNE_BANDS := 0 7 8 15 16 20 23 24 31

.PHONY: ring-tt idac-tt $(RING_CORNERS:%=ring-start-%) ring-power-tt ring-tune-tt ring-bands-tt ring-ends \
	$(RING_CORNERS:%=ring-ends-%) $(RING_CORNERS:%=ring-bench-%) $(RING_TUNE_BANDS:%=ring-tune-band%-tt) plot-tuning r2-tt

ring-tt: ring-start-tt ring-power-tt ring-tune-tt

# start-up from equal pair levels, the even ring's latch state
$(RING_CORNERS:%=ring-start-%): ring-start-%: benches/ring_start.sp
	benches/ngrun benches/ring_start.sp --corner $*

ring-power-tt: benches/ring_power.sp
	benches/ngrun benches/ring_power.sp --corner tt

# One run a band, so make -j runs them side by side.
ring-tune-tt: $(RING_TUNE_BANDS:%=ring-tune-band%-tt)
$(RING_TUNE_BANDS:%=ring-tune-band%-tt): ring-tune-band%-tt: benches/ring_tune.sp
	benches/ngrun benches/ring_tune.sp --corner tt --param band=$* --out build/bench/ring_tune.band$*.tt

# The plot takes the existing runs and makes only those that are missing.
RING_TUNE_LOGS := $(RING_TUNE_BANDS:%=build/bench/ring_tune.band%.tt/run.log)
plot-tuning: doc/plots/tuning_tt.png
doc/plots/tuning_tt.png: benches/plot_tuning.py $(RING_TUNE_LOGS)
	$(PYTHON) benches/plot_tuning.py --out $@ $(RING_TUNE_LOGS)
$(RING_TUNE_LOGS): build/bench/ring_tune.band%.tt/run.log:
	benches/ngrun benches/ring_tune.sp --corner tt --param band=$* --out build/bench/ring_tune.band$*.tt

# Every band at both code ends in one run, about 30 minutes.
ring-bands-tt: benches/ring.sp
	benches/ngrun benches/ring.sp --corner tt

ring-ends: $(RING_CORNERS:%=ring-ends-%)
$(RING_CORNERS:%=ring-ends-%): ring-ends-%: benches/ring_ends.sp
	benches/ngrun benches/ring_ends.sp --corner $*

idac-tt: benches/idac.sp
	benches/ngrun benches/idac.sp --corner tt

# Open-loop DAC sweep of the whole tile at 4.8 GHz: decisions balance against zero correction, about 25 CPU-minutes.
r2-tt: benches/r2_sweep.py
	$(PYTHON) benches/r2_sweep.py --corner tt --fref 300e6

# The signoff ring bench (range ends and band overlap) outside signoff, one corner a target; about 45 runs of a
# few seconds each at ss_hot, fewer elsewhere. Its runs and CPU are on the line before the figures.
$(RING_CORNERS:%=ring-bench-%): ring-bench-%: benches/ring_bench.py benches/tile.py
	benches/ngrun "$(PYTHON) benches/ring_bench.py" --command --corner $* --out build/bench/ring_bench.$*
