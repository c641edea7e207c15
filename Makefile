PYTHON ?= python3
CONFIG := signoff/sourcelock.toml

.PHONY: all signoff test unit loop-tt

all: signoff

signoff:
	signoff run $(CONFIG)

test: unit
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

loop-tt:
	signoff sim $(CONFIG) loop --corner tt

include $(wildcard benches/*.mk)
