# Each block's shortest bench at tt, ss_cold and ff_hot with the wire load on every local net at 0.15 fF (the main
# configuration's cw) and at 0.3 fF (signoff/wires.toml's), one folder a point under build/bench/wires named
# BENCH.CORNER.LOAD. doc/wire_loads.md is made from them and the two configurations' signoff runs.

WIRE_CORNERS := tt ss_cold ff_hot
WIRE_LOADS := cw015 cw030
WIRE_CW_cw015 := 0.15e-15
WIRE_CW_cw030 := 0.3e-15
WIRE_BENCH ?= build/bench/wires
MAIN_SPEC ?= build/signoff/sourcelock/spec
WIRES_SPEC ?= build/signoff/wires/spec
# where the loop bench's 200 MHz runs at 0.3 fF lie (loop_200.CORNER.cw030)
WIRE_LOOPS ?= $(WIRE_BENCH)

WIRE_DECKS := sampler rx fwdrv
WIRE_COMMANDS := div16_top
WIRE_PULSES := pulsegen_4g8 pulsegen_3g2
WIRE_POINTS := $(foreach corner,$(WIRE_CORNERS),$(WIRE_LOADS:%=$(corner).%))
WIRE_TIME = /usr/bin/time -f '%U s user, %S s system, %e s wall' -o $(WIRE_BENCH)/$@/time.txt

# The pulse generator's placements: the loop bench's preset at the corner, load and reference, from its run where
# there is one and otherwise from the same preset run alone (benches/loop_preset.py).
wire_loop_4g8_cw015 = $(MAIN_SPEC)/loop/$(1)_fref_300000000.0/command.log
wire_loop_3g2_cw015 = $(MAIN_SPEC)/loop/$(1)_fref_200000000.0/command.log
wire_loop_4g8_cw030 = $(WIRES_SPEC)/loop/$(1)_fref_300000000.0/command.log
wire_loop_3g2_cw030 = $(WIRE_LOOPS)/loop_200.$(1).cw030/command.log
WIRE_FREF_4g8 := 300
WIRE_FREF_3g2 := 200
# placement logs of pulsegen_END.CORNER.LOAD, the loop run's first
wire_placement = $(call wire_loop_$(1)_$(3),$(2)) $(WIRE_BENCH)/loop_preset_$(WIRE_FREF_$(1)).$(2).$(3)/command.log
# the preset runs that stand in for a missing loop run
WIRE_PRESETS := $(foreach end,4g8 3g2,$(foreach point,$(WIRE_POINTS),$(if $(wildcard $(call \
	wire_loop_$(end)_$(lastword $(subst ., ,$(point))),$(firstword $(subst ., ,$(point))))),,loop_preset_$(WIRE_FREF_$(end)).$(point))))

WIRE_RUNS := $(foreach bench,$(WIRE_DECKS) $(WIRE_COMMANDS) $(WIRE_PULSES),$(WIRE_POINTS:%=$(bench).%))

.PHONY: wire-loads wire-loads-table $(WIRE_RUNS) $(WIRE_PRESETS)

wire-loads: $(WIRE_RUNS)

$(foreach bench,$(WIRE_DECKS),$(WIRE_POINTS:%=$(bench).%)):
	mkdir -p $(WIRE_BENCH)/$@
	$(WIRE_TIME) benches/ngrun benches/$(word 1,$(subst ., ,$@)).sp --corner $(word 2,$(subst ., ,$@)) \
	  --param cw=$(WIRE_CW_$(word 3,$(subst ., ,$@))) --out $(WIRE_BENCH)/$@

# A command bench's output is kept as command.log beside its run folder, as signoff keeps it.
$(foreach bench,$(WIRE_COMMANDS),$(WIRE_POINTS:%=$(bench).%)) $(WIRE_PRESETS):
	mkdir -p $(WIRE_BENCH)/$@
	$(WIRE_TIME) benches/ngrun "$(PYTHON) benches/$(word 1,$(subst ., ,$(subst _200.,.,$(subst _300.,.,$@)))).py" \
	  --command --corner $(word 2,$(subst ., ,$@)) --param cw=$(WIRE_CW_$(word 3,$(subst ., ,$@))) \
	  $(if $(findstring loop_preset_,$@),--param fref=$(subst loop_preset_,,$(word 1,$(subst ., ,$@)))e6) \
	  --out $(WIRE_BENCH)/$@ > $(WIRE_BENCH)/$@/command.log 2>&1 || { tail -5 $(WIRE_BENCH)/$@/command.log; exit 1; }

# Each placement is read when its run starts, after every preset run.
$(foreach end,4g8 3g2,$(foreach point,$(WIRE_POINTS),pulsegen_$(end).$(point))): pulsegen_%: $(WIRE_PRESETS)
	mkdir -p $(WIRE_BENCH)/$@
	placement=$$($(PYTHON) benches/placement.py $(call wire_placement,$(word 1,$(subst ., ,$*)),$(word 2,$(subst ., ,$*)),$(word 3,$(subst ., ,$*)))) \
	  || exit 1; \
	$(WIRE_TIME) benches/ngrun benches/pulsegen.sp --corner $(word 2,$(subst ., ,$*)) \
	  --param cw=$(WIRE_CW_$(word 3,$(subst ., ,$*))) $$placement --param fref=$(WIRE_FREF_$(word 1,$(subst ., ,$*)))e6 \
	  --out $(WIRE_BENCH)/$@

# the tables of doc/wire_loads.md, from the folders as they stand
wire-loads-table:
	$(PYTHON) doc/wire_loads_table.py $(MAIN_SPEC) $(WIRES_SPEC) $(WIRE_BENCH) > doc/wire_loads.md
