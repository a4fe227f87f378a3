# gatewayfabricpll: benches, the transistor loop and the tests, at one corner with CORNER=tt|ss|ff
CORNER ?= tt
CONFIG := signoff/pll.toml
SIGNOFF := signoff

.PHONY: benches ring pump divider loop test unit signoff model logic vco-layout sweeps datasheet

benches: ring pump divider

ring pump divider loop:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

unit:
	python3 -m pytest

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

# logic: lint in Verilator and Yosys (no latches, no initial values), then the cocotb bench
LOGIC_TOP := pll_ctrl
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

logic:
	verilator --lint-only -Wall --quiet -Irtl --top-module $(LOGIC_TOP) $(LOGIC_RTL)
	yosys -q -e '.*' -p 'read_slang -I rtl --top $(LOGIC_TOP) $(LOGIC_RTL); synth -top $(LOGIC_TOP); select -assert-none t:$$_DLATCH* t:$$_SR_* a:init'
	python3 tb/run.py

model vco-layout sweeps datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
