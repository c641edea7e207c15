# divider and output driver benches at the typical corner

DIVOUT_BENCHES := div16 outbuf fwdrv

.PHONY: $(DIVOUT_BENCHES:%=%-tt)
$(DIVOUT_BENCHES:%=%-tt): %-tt: benches/%.sp
	benches/ngrun benches/$*.sp --corner tt
