# the injection-locking range at each corner, both ends of the output range and both wire loads, one ngspice run a
# code

IL_CORNERS := tt ss_cold ff_hot
IL_ENDS := 4g8 3g2
IL_LOADS := cw015 cw030
IL_FREF_4g8 := 300e6
IL_FREF_3g2 := 200e6
IL_CW_cw015 := 0.15e-15
IL_CW_cw030 := 0.3e-15
# Each edge is bracketed within about 0.1 % of f_out. At 0.12 % the halving stops on three codes' spacing at tt
# (0.037 % an LSB), where 0.10 % takes a run more on most edges for 0.03 % less.
IL_SPAN := 0.12

# Band/code/detune a code (%) at each corner for a free-running 16 fref, at 0.15 fF and then at 0.3 fF; the bench
# measures the exact line as it goes. At 0.15 fF they are the loop bench's presets in run P (commit 8f01e43). At
# 0.3 fF the 200 MHz points are the loop bench's presets at 0.3 fF (commit 9246487), and the 300 MHz points the same
# quick preset (Tile.quick_preset, gain 1) run on its own at that commit.
# The deck's ring runs 0.7 to 1.2 % faster than the tile's at these codes, so the first probe lands well out and
# misses. At 4.8 GHz a point took 200 to 370 CPU-seconds and a range 9 to 11 points (commit c90340d).
IL_4g8_tt := 19/220/0.0370 20/257/0.0356
IL_3g2_tt := 9/296/0.0364 11/257/0.0368
IL_4g8_ss_cold := 25/241/0.0282 26/263/0.0258
IL_3g2_ss_cold := 16/190/0.0330 17/208/0.0329
IL_4g8_ff_hot := 12/218/0.0427 13/288/0.0412
IL_3g2_ff_hot := 1/269/0.0427 3/269/0.0427
IL_INDEX_cw015 := 1
IL_INDEX_cw030 := 2
il_preset = $(subst /, ,$(word $(IL_INDEX_$(3)),$(IL_$(1)_$(2))))
il_options = --band $(word 1,$(il_preset)) --code $(word 2,$(il_preset)) --slope $(word 3,$(il_preset))

IL_RUNS := $(foreach end,$(IL_ENDS),$(foreach corner,$(IL_CORNERS),$(IL_LOADS:%=il-range-$(end)-$(corner)-%)))

.PHONY: il-range-wires $(IL_RUNS) $(IL_CORNERS:%=il-range-%) $(IL_CORNERS:%=il-range-4g8-%) \
	$(IL_CORNERS:%=il-range-3g2-%)

il-range-wires: $(IL_RUNS)

# both ends at a corner at the main configuration's load
$(IL_CORNERS:%=il-range-%): il-range-%: il-range-4g8-%-cw015 il-range-3g2-%-cw015
$(IL_CORNERS:%=il-range-4g8-%): il-range-4g8-%: il-range-4g8-%-cw015
$(IL_CORNERS:%=il-range-3g2-%): il-range-3g2-%: il-range-3g2-%-cw015

# A command bench prints its figures, so its output is kept as command.log in its run folder.
define IL_RUN
il-range-$(1)-$(2)-$(3): benches/il_range.sp benches/il_range.py
	mkdir -p build/bench/wires/il_range_$(1).$(2).$(3)
	benches/ngrun "$$(PYTHON) benches/il_range.py --fref $$(IL_FREF_$(1)) $$(call il_options,$(1),$(2),$(3)) \
	  --span $$(IL_SPAN)" \
	  --command --corner $(2) --param cw=$$(IL_CW_$(3)) --out build/bench/wires/il_range_$(1).$(2).$(3) \
	  > build/bench/wires/il_range_$(1).$(2).$(3)/command.log 2>&1 \
	  || { tail -5 build/bench/wires/il_range_$(1).$(2).$(3)/command.log; exit 1; }
endef
$(foreach end,$(IL_ENDS),$(foreach corner,$(IL_CORNERS),$(foreach load,$(IL_LOADS),\
	$(eval $(call IL_RUN,$(end),$(corner),$(load))))))
