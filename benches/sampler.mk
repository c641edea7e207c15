# sampler benches at each corner, and its mismatch seeds

SAMPLER_CORNERS := tt ss_hot ff_cold

.PHONY: $(SAMPLER_CORNERS:%=sampler-%) $(SAMPLER_CORNERS:%=sampler-offset-%)
$(SAMPLER_CORNERS:%=sampler-%): sampler-%: benches/sampler.sp analog/sampler.sp
	benches/ngrun benches/sampler.sp --corner $*

# The nominal null run leaves the corner's header and cells for the seeds.
$(SAMPLER_CORNERS:%=sampler-offset-%): sampler-offset-%: benches/sampler_null.sp analog/sampler.sp
	benches/ngrun benches/sampler_null.sp --corner $*
	benches/sampler_offset.py --corner $* --seeds 1-32 \
	  --cells build/bench/sampler_null.$*/cells.spice --header build/bench/sampler_null.$*/header.spice
