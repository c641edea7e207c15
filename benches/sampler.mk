# sampler benches at each corner and at the crossings, and its mismatch seeds after the offset calibration

SAMPLER_CORNERS := tt ss_cold ff_hot
SAMPLER_CROSSINGS := ss_hot ff_cold

.PHONY: $(SAMPLER_CORNERS:%=sampler-%) $(SAMPLER_CROSSINGS:%=sampler-%) $(SAMPLER_CORNERS:%=sampler-offset-%)
$(SAMPLER_CORNERS:%=sampler-%) $(SAMPLER_CROSSINGS:%=sampler-%): sampler-%: benches/sampler.sp analog/sampler.sp
	benches/ngrun benches/sampler.sp --corner $*

# The nominal null run leaves the corner's header and cells for the seeds.
$(SAMPLER_CORNERS:%=sampler-offset-%): sampler-offset-%: benches/sampler_null.sp analog/sampler.sp
	benches/ngrun benches/sampler_null.sp --corner $*
	benches/sampler_offset.py --corner $* --seeds 1-32 \
	  --cells build/bench/sampler_null.$*/cells.spice --header build/bench/sampler_null.$*/header.spice

# The chip's calibration on transistors with the logic co-simulated, one seed at tt, against the offset bench's
# code for that seed
.PHONY: sampler-cal-cosim
sampler-cal-cosim: benches/sampler_cal_cosim.py rtl/cosim/calibration_cosim.sv rtl/sourcelock_logic.sv
	benches/ngrun "python3 benches/sampler_cal_cosim.py --seed 1" --command --corner tt \
	  --out build/bench/sampler_cal_cosim.tt
