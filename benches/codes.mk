# codes bench at each corner and crossing, outside signoff

CODES_CORNERS := tt ss_cold ff_hot ss_hot ff_cold

.PHONY: $(CODES_CORNERS:%=codes-%)
$(CODES_CORNERS:%=codes-%): codes-%:
	benches/ngrun "python3 benches/codes.py" --command --corner $* --out build/codes/$*
