# The whole loop outside signoff: the block-by-block swap

LOOP_COMMAND := python3 benches/loop.py
LOOP_SWAP_STEPS := 0 1 2 3 4 5
LOOP_SWAP_SEEDS := 2

# Blocks still behavioural at each step of the swap, from all twins down to none
LOOP_SWAP_0 := rx,xor2,pulsegen,ring,capbank,idac,bias,sampler,div16,outbuf,fwdrv
LOOP_SWAP_1 := rx,xor2,pulsegen,ring,capbank,idac,bias,sampler
LOOP_SWAP_2 := rx,xor2,pulsegen,sampler
LOOP_SWAP_3 := pulsegen,sampler
LOOP_SWAP_4 := sampler
LOOP_SWAP_5 :=

.PHONY: loop-swap $(LOOP_SWAP_STEPS:%=loop-swap-%)

loop-swap: $(LOOP_SWAP_STEPS:%=loop-swap-%)
$(LOOP_SWAP_STEPS:%=loop-swap-%): loop-swap-%:
	benches/ngrun "$(LOOP_COMMAND) --seeds $(LOOP_SWAP_SEEDS) --behavioural '$(LOOP_SWAP_$*)'" --command \
		--corner tt --param fref=3e8 --out build/bench/loop_swap.$*

# The skew bench at tt, one ngspice run at a time
.PHONY: skew-tt
skew-tt:
	signoff sim $(CONFIG) skew --corner tt -j 1 --out build/skew_tt

# One window at ff_cold, 300 MHz with the level held at 255.5 in the tracking gear, so the dither toggles idac's
# dither leg every reference cycle at mid-code. Two seeds, as the swap takes, keep it to three ngspice runs at once.
LOOP_DITHER_LEVEL := 255.5
LOOP_DITHER_SEEDS := 2

.PHONY: loop-dither
loop-dither:
	mkdir -p build/bench/loop_dither.ff_cold
	benches/ngrun "$(LOOP_COMMAND) --seeds $(LOOP_DITHER_SEEDS) --hold-level $(LOOP_DITHER_LEVEL)" --command \
		--corner ff_cold --param fref=3e8 --out build/bench/loop_dither.ff_cold \
		> build/bench/loop_dither.ff_cold/command.log 2>&1 || { tail -5 build/bench/loop_dither.ff_cold/command.log; exit 1; }
