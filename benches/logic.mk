# Logic: lint, synthesis, its bench, and the closed loop on the behavioural twins at both ends of the reference range

LOGIC_RTL := rtl/loop_control.sv rtl/tracker.sv rtl/skew_servo.sv
LOGIC_TOP := rtl/sourcelock_logic.sv rtl/divider_count.sv $(LOGIC_RTL)
LOGIC_COSIM := rtl/cosim/loop_cosim.sv

# Presets of the twins' band and code for 16·fref, with the code 10 LSB high so tracking has to walk it down
LOOP_PRESET_200M := band=11 code=315 frac=990
LOOP_PRESET_300M := band=20 code=311 frac=875
LOOP_PRESET := gain=1 trim=64 slip_step=40 settle_cycles=1 acq_cycles=48 acq_shift=8 track_shift=5 servo=0 restore=0 restore_inj=0

LOOP_BEHAVIOURAL_CASES := 200M-0 200M-150p 300M-0 300M-150p
LOOP_BEHAVIOURAL := $(addprefix loop-behavioural-,$(LOOP_BEHAVIOURAL_CASES))

.PHONY: rtl-lint logic-test logic-bench logic-synth loop-behavioural $(LOOP_BEHAVIOURAL)

rtl-lint:
	verilator --lint-only -Wall --top-module loop_control $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module sourcelock_logic $(LOGIC_TOP)
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s loop_cosim -o build/logic/lint.vvp $(LOGIC_COSIM) $(LOGIC_RTL)

# polarity search and lock against the phase model, self-checking
logic-test:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s loop_control_tb -o build/logic/loop_control_tb.vvp \
		tests/loop_control_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/loop_control_tb.vvp

# the logic's own bench, as signoff runs it
logic-bench:
	$(PYTHON) benches/logic_bench.py --out build/logic/bench

# generic synthesis of the top, with its cell count
logic-synth:
	mkdir -p build/logic
	yosys -p "read_slang $(LOGIC_TOP); synth -top sourcelock_logic; stat" > build/logic/synth.log
	grep -E "^ +[0-9]+ cells$$" build/logic/synth.log | tail -1

loop-behavioural: $(LOOP_BEHAVIOURAL)

loop-behavioural-200M-%: LOOP_FREF = 2e8
loop-behavioural-200M-%: LOOP_BAND = $(LOOP_PRESET_200M)
loop-behavioural-300M-%: LOOP_FREF = 3e8
loop-behavioural-300M-%: LOOP_BAND = $(LOOP_PRESET_300M)

# One run folder a case, holding its preset.txt and loop.vvp
$(LOOP_BEHAVIOURAL): loop-behavioural-%:
	mkdir -p build/bench/loop_behavioural.$*
	printf '%s\n' $(LOOP_BAND) $(LOOP_PRESET) | tr '=' ' ' > build/bench/loop_behavioural.$*/preset.txt
	RUN=build/bench/loop_behavioural.$* sh benches/cosim.cmd
	benches/ngrun benches/loop_behavioural.sp --param fref=$(LOOP_FREF) \
		--param tphase=$(lastword $(subst -, ,$*)) --out build/bench/loop_behavioural.$*
