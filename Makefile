# gatewayfabricpll: benches, the transistor loop and the tests, at one corner with CORNER=tt|ss|ff
CORNER ?= tt
CONFIG := signoff/pll.toml
RING_CONFIG := signoff/pll_ring.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff

.PHONY: benches ring pump divider advance lockdet startup loop test unit signoff signoff-ring model logic layout vco-layout sweeps sweep-runs sweep-collect datasheet

benches: ring pump divider advance lockdet startup

ring pump divider advance lockdet startup loop model: layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

unit:
	python3 -m pytest

signoff: layout
	$(SIGNOFF) run $(CONFIG)

signoff-ring: layout
	$(SIGNOFF) run $(RING_CONFIG)

# the two sign-off runs share the cores: the loop bench's three runs leave most of them idle
test: unit
	$(MAKE) -j 2 signoff-ring signoff

# logic: lint in Verilator and Yosys (no latches, no initial values), then the cocotb bench
LOGIC_TOP := pll_ctrl
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

logic:
	verilator --lint-only -Wall --quiet -Irtl --top-module $(LOGIC_TOP) $(LOGIC_RTL)
	yosys -q -e '.*' -p 'read_slang -I rtl --top $(LOGIC_TOP) $(LOGIC_RTL); synth -top $(LOGIC_TOP); select -assert-none t:$$_DLATCH* t:$$_SR_* a:init'
	python3 tb/run.py

# the drawn ring: its GDS, then DRC, LVS and extraction with the ring bench, then the loop on the extraction
layout:
	mkdir -p build/layout
	rm -f build/layout/pll_ring.gds
	$(MAGIC) layout/pll_ring.tcl </dev/null
	test -s build/layout/pll_ring.gds

vco-layout: signoff-ring
	$(SIGNOFF) sim $(CONFIG) loop --corner tt,ss,ff -j 3 --out build/vco-layout

datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

# sweeps: the model against N, the ring's tuning over temperature and every bench at the two crossings.
# Outside CI; each run is one signoff sim with its own folder, at most SWEEP_JOBS of them (one ngspice each) at once.
SWEEPS := build/sweeps
SWEEP_CONFIG := sweeps/crossings.toml
SWEEP_JOBS ?= 4
CROSSINGS := ss_cold ff_hot
CROSSING_BENCHES := ring divider advance lockdet startup bias model_n
TEMPS := -40 27 105

# one run: its record and log land beside its output folder
# $(1) run name, $(2) signoff sim arguments
define sweep_run
$(SWEEPS)/$(1).json:
	python3 sweeps/run.py $$@ -- $(SIGNOFF) sim $(SWEEP_CONFIG) $(2) -j 1 --out $(SWEEPS)/$(1)
endef

# loop runs are the longest, so they come first
SWEEP_RUNS :=
$(foreach corner,$(CROSSINGS),$(eval SWEEP_RUNS += loop_$(corner)) \
	$(eval $(call sweep_run,loop_$(corner),loop --corner $(corner))))

# the pump's only row is a mismatch row, so at a crossing its bench runs once without samples
$(foreach corner,$(CROSSINGS),$(eval SWEEP_RUNS += pump_$(corner)) \
	$(eval $(call sweep_run,pump_$(corner),pump --corner $(corner) --samples 0)))

$(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(eval SWEEP_RUNS += $(bench)_$(corner)) \
	$(eval $(call sweep_run,$(bench)_$(corner),$(bench) --corner $(corner)))))

$(foreach corner,tt ss ff,$(eval SWEEP_RUNS += model_n_$(corner)) \
	$(eval $(call sweep_run,model_n_$(corner),model_n --corner $(corner))))

$(foreach corner,tt ss ff,$(foreach temp,$(TEMPS),$(eval SWEEP_RUNS += tuning_$(corner)_$(temp)) \
	$(eval $(call sweep_run,tuning_$(corner)_$(temp),tuning --corner $(corner) --at temp=$(temp)))))

sweeps: layout
	rm -rf $(SWEEPS)
	$(MAKE) -j $(SWEEP_JOBS) sweep-runs
	python3 sweeps/collect.py $(SWEEPS)

sweep-runs: $(foreach run,$(SWEEP_RUNS),$(SWEEPS)/$(run).json)

sweep-collect:
	python3 sweeps/collect.py $(SWEEPS)
