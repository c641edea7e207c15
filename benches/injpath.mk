# receivers, XOR and pulse generator, and the injection-locking range

INJPATH_CORNERS := tt ss_cold ff_hot

# Band, code and reference for 16 fref at tt, from the ring's tuning runs
PULSE_4G8 := band=20 code=46 fref=300e6
PULSE_3G2 := band=8 code=418 fref=200e6

# The locking range as the codes on either side of each edge, plus the centre, one run a point, so make -j
# runs them side by side. Band 20 moves 0.042 % a code near code 46, band 8 0.035 % a code near 418.
IL_4G8_CODES := 19 22 46 88 91
IL_3G2_CODES := 375 382 418 496 503
IL_4G8 := $(IL_4G8_CODES:%=il-4g8-c%)
IL_3G2 := $(IL_3G2_CODES:%=il-3g2-c%)

RX_CORNERS := $(INJPATH_CORNERS) ss_hot ff_cold

.PHONY: $(RX_CORNERS:%=rx-%) rx-cold xor2-tt pulsegen-tt pulsegen-4g8-tt pulsegen-3g2-tt il-tt $(IL_4G8) $(IL_3G2)

$(RX_CORNERS:%=rx-%): rx-%: benches/rx.sp
	benches/ngrun benches/rx.sp --corner $*

# both receivers at every trim code from the operating point at -40 C, trap at steps of at most 2 ps
rx-cold: benches/rx_cold.sp
	benches/ngrun benches/rx_cold.sp --corner ff_cold

xor2-tt: benches/xor2.sp
	benches/ngrun benches/xor2.sp --corner tt

pulsegen-tt: pulsegen-4g8-tt pulsegen-3g2-tt
pulsegen-4g8-tt: benches/pulsegen.sp
	benches/ngrun benches/pulsegen.sp --corner tt $(addprefix --param ,$(PULSE_4G8)) --out build/bench/pulsegen.4g8.tt
pulsegen-3g2-tt: benches/pulsegen.sp
	benches/ngrun benches/pulsegen.sp --corner tt $(addprefix --param ,$(PULSE_3G2)) --out build/bench/pulsegen.3g2.tt

il-tt: $(IL_4G8) $(IL_3G2)
$(IL_4G8): il-4g8-c%: benches/il_range.sp
	benches/ngrun benches/il_range.sp --corner tt --param band=20 --param code=$* --param fref=300e6 \
	  --out build/bench/il_range.4g8.c$*.tt
$(IL_3G2): il-3g2-c%: benches/il_range.sp
	benches/ngrun benches/il_range.sp --corner tt --param band=8 --param code=$* --param fref=200e6 \
	  --out build/bench/il_range.3g2.c$*.tt

# Width against the ring period across the tuning span at each corner, a band and code a run, x at 400 MHz
PULSE_SPAN := 0:0 8:418 20:46 31:511
.PHONY: $(INJPATH_CORNERS:%=pulsegen-span-%)
$(INJPATH_CORNERS:%=pulsegen-span-%): pulsegen-span-%: benches/pulsegen.sp
	for point in $(PULSE_SPAN); do \
	  band=$${point%:*}; code=$${point#*:}; \
	  benches/ngrun benches/pulsegen.sp --corner $* --param band=$$band --param code=$$code --param fref=200e6 \
	    --out build/bench/pulsegen.b$$band.c$$code.$* || exit 1; \
	done
