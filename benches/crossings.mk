# Each block's shortest bench at the crossings: ss at 125 C and ff at -40 C, each at its corner's supply and
# passives (benches/ngrun's corners ss_hot and ff_cold). Results in doc/crossings.md.

CROSSINGS := ss_hot ff_cold
CROSSING_DECKS := xor2 div16 outbuf fwdrv idac

.PHONY: crossings $(foreach deck,$(CROSSING_DECKS),$(CROSSINGS:%=$(deck)-crossing-%)) \
	$(CROSSINGS:%=pulsegen-crossing-%) $(CROSSINGS:%=ring-start-crossing-%) $(CROSSINGS:%=ring-bench-crossing-%) \
	$(CROSSINGS:%=codes-crossing-%) crossings-table

crossings: $(CROSSINGS:%=rx-%) $(CROSSINGS:%=sampler-%) $(CROSSINGS:%=codes-crossing-%) \
	$(foreach deck,$(CROSSING_DECKS),$(CROSSINGS:%=$(deck)-crossing-%)) $(CROSSINGS:%=pulsegen-crossing-%) \
	$(CROSSINGS:%=ring-start-crossing-%) $(CROSSINGS:%=ring-bench-crossing-%)

$(foreach deck,$(CROSSING_DECKS),$(CROSSINGS:%=$(deck)-crossing-%)):
	benches/ngrun benches/$(firstword $(subst -crossing-, ,$@)).sp --corner $(lastword $(subst -crossing-, ,$@)) \
	  --out build/bench/$(firstword $(subst -crossing-, ,$@)).$(lastword $(subst -crossing-, ,$@))

$(CROSSINGS:%=pulsegen-crossing-%): pulsegen-crossing-%: benches/pulsegen.sp
	benches/ngrun benches/pulsegen.sp --corner $* $(addprefix --param ,$(PULSE_4G8)) --out build/bench/pulsegen.4g8.$*

$(CROSSINGS:%=ring-start-crossing-%): ring-start-crossing-%: benches/ring_start.sp
	benches/ngrun benches/ring_start.sp --corner $* --out build/bench/ring_start.$*

# A command bench prints its figures, so its output is kept beside its run folder for doc/crossings_table.py.
$(CROSSINGS:%=ring-bench-crossing-%): ring-bench-crossing-%: benches/ring_bench.py benches/tile.py
	mkdir -p build/bench/ring_bench.$*
	benches/ngrun "$(PYTHON) benches/ring_bench.py" --command --corner $* --out build/bench/ring_bench.$* \
	  > build/bench/ring_bench.$*/command.log 2>&1 || { tail -5 build/bench/ring_bench.$*/command.log; exit 1; }

$(CROSSINGS:%=codes-crossing-%): codes-crossing-%: benches/codes.py
	mkdir -p build/bench/codes.$*
	benches/ngrun "$(PYTHON) benches/codes.py" --command --corner $* --out build/bench/codes.$* \
	  > build/bench/codes.$*/command.log 2>&1 || { tail -5 build/bench/codes.$*/command.log; exit 1; }

# the table of doc/crossings.md, from the runs above as they stand
crossings-table:
	$(PYTHON) doc/crossings_table.py build/bench > doc/crossings.md
