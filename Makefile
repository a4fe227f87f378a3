# gatewayfabricpll: benches, the transistor loop and the tests, at one corner with CORNER=tt|ss|ff
CORNER ?= tt
CONFIG := signoff/pll.toml
SIGNOFF := signoff

.PHONY: benches ring pump divider loop test unit signoff model logic vco-layout sweeps datasheet

benches: ring pump divider

ring pump divider loop model:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

unit:
	python3 -m pytest

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

logic vco-layout sweeps datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
