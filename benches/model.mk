# The model bench outside signoff, one point a target, and the results table of doc/model.md

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_REFERENCES := 200 300
MODEL_POINTS := $(foreach corner,$(MODEL_CORNERS),$(foreach mhz,$(MODEL_REFERENCES),$(corner)$(mhz)))

.PHONY: model-points model-table $(MODEL_POINTS:%=model-%)

model-points: $(MODEL_POINTS:%=model-%)

# One ngspice run at a time: the points are meant to run one after the other.
$(MODEL_POINTS:%=model-%): model-%:
	mkdir -p build/model
	MODEL_PLOT=$(if $(filter tt300,$*),doc/plots/phase_noise_tt.png) \
		benches/ngrun "$(PYTHON) benches/model_bench.py" --command \
		--corner $(patsubst %200,%,$(patsubst %300,%,$*)) \
		--param fref=$(if $(filter %200,$*),2e8,3e8) --out build/model/$* > build/model/$*.out

model-table:
	$(PYTHON) model/model_table.py build/model --doc doc/model.md
