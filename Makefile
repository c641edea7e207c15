PYTHON ?= python3
CONFIG := signoff/sourcelock.toml
WIRES_CONFIG := signoff/wires.toml

.PHONY: all signoff test unit loop-tt

all: signoff

signoff:
	signoff run $(CONFIG)

# Both configurations side by side: the doubled-load run takes the cores that the main run's faults leave idle
test: unit
	@mkdir -p build/logs; start=$$(date +%s); \
	echo "signoff run $(CONFIG) and $(WIRES_CONFIG), side by side"; \
	signoff run $(CONFIG) > build/logs/signoff-main.log 2>&1 & main=$$!; \
	signoff run $(WIRES_CONFIG) > build/logs/signoff-wires.log 2>&1 & wires=$$!; \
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
