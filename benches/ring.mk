# ring, capbank, idac and bias benches, and the R2 sweep of the whole tile

RING_CORNERS := tt ss_cold ff_hot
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

# The signoff ring bench (range ends and band overlap) outside signoff, one corner a target; 30 to 38 runs of a
# few seconds each. Its runs and CPU are on the line before the figures.
$(RING_CORNERS:%=ring-bench-%): ring-bench-%: benches/ring_bench.py benches/tile.py
	benches/ngrun "$(PYTHON) benches/ring_bench.py" --command --corner $* --out build/bench/ring_bench.$*

# The ring bench over temperature: each locked corner's process, supply and passives at -40, 25 and 125 C, nine
# points, each in its own run folder (make -j3 runs three side by side). m40 stands for -40 C in the names.
# ring-sweep-table makes doc/ring_sweep.md from the folders as they stand.
RING_SWEEP_CORNERS := tt ss_cold ff_hot
RING_SWEEP_TEMPS := m40 25 125
RING_SWEEP_POINTS := $(foreach corner,$(RING_SWEEP_CORNERS),$(RING_SWEEP_TEMPS:%=$(corner).%))

.PHONY: ring-sweep ring-sweep-table $(RING_SWEEP_POINTS:%=ring-sweep-%)
ring-sweep: $(RING_SWEEP_POINTS:%=ring-sweep-%)
$(RING_SWEEP_POINTS:%=ring-sweep-%): ring-sweep-%: benches/ring_bench.py benches/tile.py
	mkdir -p build/bench/ring_sweep.$*
	benches/ngrun "$(PYTHON) benches/ring_bench.py" --command --corner $(basename $*) \
	  --temp $(subst m,-,$(patsubst .%,%,$(suffix $*))) --out build/bench/ring_sweep.$* \
	  > build/bench/ring_sweep.$*/command.log 2>&1 || { tail -5 build/bench/ring_sweep.$*/command.log; exit 1; }

ring-sweep-table:
	$(PYTHON) doc/ring_sweep_table.py build/bench --out doc/ring_sweep.md
