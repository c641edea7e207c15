PYTHON ?= python3
CONFIG := signoff/sourcelock.toml
WIRES_CONFIG := signoff/wires.toml
MAIN_CORES ?= 6
WIRES_CORES ?= 2

.PHONY: all signoff test unit loop-tt

all: signoff

signoff:
	signoff run $(CONFIG)

# Both configurations side by side, on six and two of the eight cores: with a core a point, the longest loop
# point ends in about its own CPU time, far inside its bench's 90 minutes
test: unit
	@mkdir -p build/logs; start=$$(date +%s); \
	echo "signoff run $(CONFIG) and $(WIRES_CONFIG), side by side"; \
	signoff run -j $(MAIN_CORES) $(CONFIG) > build/logs/signoff-main.log 2>&1 & main=$$!; \
	signoff run -j $(WIRES_CORES) $(WIRES_CONFIG) > build/logs/signoff-wires.log 2>&1 & wires=$$!; \
	wait $$main; main_status=$$?; wait $$wires; wires_status=$$?; \
	echo "== $(CONFIG), exit $$main_status"; cat build/logs/signoff-main.log; \
	echo "== $(WIRES_CONFIG), exit $$wires_status"; cat build/logs/signoff-wires.log; \
	echo "signoff runs' wall time: $$(( $$(date +%s) - start )) s"; \
	[ $$main_status -eq 0 ] && [ $$wires_status -eq 0 ]

unit:
	$(PYTHON) -m pytest -q tests

loop-tt:
	signoff sim $(CONFIG) loop --corner tt

include $(wildcard benches/*.mk)
