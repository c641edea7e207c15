# The ring and loop benches with the wire load on every local net doubled (signoff/wires.toml)
.PHONY: wires

wires:
	signoff run $(WIRES_CONFIG)
