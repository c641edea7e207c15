# the injection-locking range at each corner and both ends of the output range, one ngspice run a code

IL_CORNERS := tt ss_cold ff_hot

# Band, a code near 16 fref and the detune a code (%) at each corner; the bench measures the exact line as it
# goes. At tt they come from the model bench's placement with the segmented injection switch.
# A point takes 3 to 6 CPU-minutes, an end 4 to 8 points.
IL_4G8_tt := --band 18 --code 305 --slope 0.035
IL_3G2_tt := --band 9 --code 287 --slope 0.036
# ss_cold and ff_hot: first guesses from the ring bench's band ends (make ring-sweep, commit b03ea96), a straight
# line in code; neither is on the coarse step it has at tt
IL_4G8_ss_cold := --band 25 --code 282 --slope 0.030
IL_3G2_ss_cold := --band 16 --code 201 --slope 0.035
IL_4G8_ff_hot := --band 12 --code 222 --slope 0.047
IL_3G2_ff_hot := --band 1 --code 269 --slope 0.048

.PHONY: $(IL_CORNERS:%=il-range-%) $(IL_CORNERS:%=il-range-4g8-%) $(IL_CORNERS:%=il-range-3g2-%)

$(IL_CORNERS:%=il-range-%): il-range-%: il-range-4g8-% il-range-3g2-%

$(IL_CORNERS:%=il-range-4g8-%): il-range-4g8-%: benches/il_range.sp benches/il_range.py
	benches/ngrun "$(PYTHON) benches/il_range.py --fref 300e6 $(IL_4G8_$*)" --command --corner $* \
	  --out build/bench/il_range.4g8.$*
$(IL_CORNERS:%=il-range-3g2-%): il-range-3g2-%: benches/il_range.sp benches/il_range.py
	benches/ngrun "$(PYTHON) benches/il_range.py --fref 200e6 $(IL_3G2_$*)" --command --corner $* \
	  --out build/bench/il_range.3g2.$*
