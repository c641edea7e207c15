# ring, capbank, idac and bias benches

RING_CORNERS := tt ss_hot ff_cold
RING_TUNE_BANDS := 0 7 8 15 16 20 23 24 31

.PHONY: ring-tt idac-tt ring-start-tt ring-power-tt ring-tune-tt ring-bands-tt ring-ends $(RING_CORNERS:%=ring-ends-%) \
	$(RING_TUNE_BANDS:%=ring-tune-band%-tt)

ring-tt: ring-start-tt ring-power-tt ring-tune-tt

ring-start-tt: benches/ring_start.sp
	benches/ngrun benches/ring_start.sp --corner tt

ring-power-tt: benches/ring_power.sp
	benches/ngrun benches/ring_power.sp --corner tt

# One run a band, so make -j runs them side by side.
ring-tune-tt: $(RING_TUNE_BANDS:%=ring-tune-band%-tt)
$(RING_TUNE_BANDS:%=ring-tune-band%-tt): ring-tune-band%-tt: benches/ring_tune.sp
	benches/ngrun benches/ring_tune.sp --corner tt --param band=$* --out build/bench/ring_tune.band$*.tt

# Every band at both code ends in one run, about 30 minutes.
ring-bands-tt: benches/ring.sp
	benches/ngrun benches/ring.sp --corner tt

ring-ends: $(RING_CORNERS:%=ring-ends-%)
$(RING_CORNERS:%=ring-ends-%): ring-ends-%: benches/ring_ends.sp
	benches/ngrun benches/ring_ends.sp --corner $*

idac-tt: benches/idac.sp
	benches/ngrun benches/idac.sp --corner tt
