# gatewayfabricpll: benches, the transistor loop and the tests, at one corner with CORNER=tt|ss|ff|ss_cold|ff_hot
CORNER ?= tt
CONFIG := signoff/pll.toml
RING_CONFIG := signoff/pll_ring.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF := signoff

.PHONY: benches ring pump divider advance lockdet startup loop test unit signoff signoff-ring signoff-bias signoff-outbuf model logic layout vco-layout sweeps sweeps-tuning sweep-runs tuning-runs sweep-collect datasheet flow ring-tables lockdet-tables

benches: ring pump divider advance lockdet startup bypass powerdown

ring pump divider advance lockdet startup bypass powerdown loop model: layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

unit:
	python3 -m pytest

# Each of the three faults gets a third of the cores once the rows are done, and nine gives the
# jitter fault's three model runs a core each.
SIGNOFF_CORES ?= 9

signoff: layout
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_CORES)

signoff-ring: layout
	$(SIGNOFF) run $(RING_CONFIG)

# the bias generator's and the output buffer's own runs, whose builds the datasheet reads too
signoff-bias: layout
	$(SIGNOFF) run signoff/pll_bias.toml

signoff-outbuf: layout
	$(SIGNOFF) run signoff/pll_outbuf.toml

# the four sign-off runs share the cores two at a time, the whole loop first: its loop bench leaves most of them idle
test: unit
	$(MAKE) -j 2 signoff signoff-ring signoff-bias signoff-outbuf

# logic: lint in Verilator and Yosys (no latches, no initial values), then the cocotb bench.
# Verilator lints the clock gate's model and Yosys the synthesis view, with the kit's cells read
# as black boxes, so the only latch is the one inside the kit's clock-gating cell.
LOGIC_TOP := pll_ctrl
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

logic:
	verilator --lint-only -Wall --quiet -Irtl --top-module $(LOGIC_TOP) $(LOGIC_RTL)
	yosys -q -e '.*' -p 'read_liberty -lib $(LOGIC_CELLS); read_slang -D SYNTHESIS -I rtl --top $(LOGIC_TOP) $(LOGIC_RTL); synth -top $(LOGIC_TOP); select -assert-none t:$$_DLATCH* t:$$_SR_* a:init'
	python3 tb/run.py

# flow: the logic through the stock OpenROAD flow on sky130hd, from scratch, into build/flow,
# then its figures from the flow's own reports. The flow's log goes to build/flow/flow.log, so
# that only the figures reach the bench. The flow's own lvs target is left out because it fails as
# installed: KLayout can't read the platform's CDL of conb_1, whose ties are resistors valued 'short'.
FLOW_WORK := $(CURDIR)/build/flow

# The flow's own make runs without our make's flags: under sign-off it is started from make -j 2,
# and the stock Makefile lost its floorplan step's SDC under an inherited -j.
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) FLOW_VARIANT=base NUM_CORES=2 finish \
		>$(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	python3 flow/report.py $(FLOW_WORK)

# the drawn blocks' GDS, one line a cell; each script writes build/layout/CELL.gds
draw = rm -f build/layout/$(1).gds && $(MAGIC) layout/$(1).tcl </dev/null && test -s build/layout/$(1).gds

layout:
	mkdir -p build/layout
	$(call draw,pll_ring)
	$(call draw,pll_bias)
	$(call draw,pll_outbuf)
	$(call draw,pll_clksel)

# sign-off corners, in the datasheet's order
SIGNOFF_CORNERS := tt ss ff ss_cold ff_hot
comma := ,
empty :=
space := $(empty) $(empty)

vco-layout: signoff-ring
	$(SIGNOFF) sim $(CONFIG) loop --corner $(subst $(space),$(comma),$(SIGNOFF_CORNERS)) -j $(words $(SIGNOFF_CORNERS)) --out build/vco-layout

# sweeps: the model against N at every sign-off corner and the ring's tuning over temperature and supply at each
# process. Outside CI; each run is one signoff sim with its own folder, at most SWEEP_JOBS of them (one ngspice each)
# at once. sweeps-tuning runs and collects the tuning alone, keeping the model's table and runs.
SWEEP_OUT := build/sweeps
SWEEP_CONFIG := sweeps/crossings.toml
SWEEP_JOBS ?= 4
TUNING_CORNERS := tt ss ff
TUNING_SUPPLIES := 1.71 1.89
TEMPS := -40 27 105

# one run: its record and log land beside its output folder
# $(1) run name, $(2) signoff sim arguments
define sweep_run
$(SWEEP_OUT)/$(1).json:
	python3 sweeps/run.py $$@ -- $(SIGNOFF) sim $(SWEEP_CONFIG) $(2) -j 1 --out $(SWEEP_OUT)/$(1)
endef

# model runs are the longest, so they come first
MODEL_RUNS :=
$(foreach corner,$(SIGNOFF_CORNERS),$(eval MODEL_RUNS += model_n_$(corner)) \
	$(eval $(call sweep_run,model_n_$(corner),model_n --corner $(corner))))

TUNING_RUNS :=
$(foreach corner,$(TUNING_CORNERS),$(foreach vdd,$(TUNING_SUPPLIES),$(foreach temp,$(TEMPS), \
	$(eval TUNING_RUNS += tuning_$(corner)_$(vdd)_$(temp)) \
	$(eval $(call sweep_run,tuning_$(corner)_$(vdd)_$(temp),tuning --corner $(corner) --at vdd=$(vdd) --at temp=$(temp))))))

sweeps: layout
	rm -rf $(SWEEP_OUT)
	$(MAKE) -j $(SWEEP_JOBS) sweep-runs
	python3 sweeps/collect.py $(SWEEP_OUT)

sweeps-tuning: layout
	rm -rf $(SWEEP_OUT)
	$(MAKE) -j $(SWEEP_JOBS) tuning-runs
	python3 sweeps/collect.py --only tuning $(SWEEP_OUT)

sweep-runs: $(foreach run,$(MODEL_RUNS) $(TUNING_RUNS),$(SWEEP_OUT)/$(run).json)

tuning-runs: $(foreach run,$(TUNING_RUNS),$(SWEEP_OUT)/$(run).json)

sweep-collect:
	python3 sweeps/collect.py $(SWEEP_OUT)

# the datasheet and its plots, from a sign-off run's build folder (a clean clone's, for the committed one)
SIGNOFF_BUILD ?= build
SWEEPS ?= doc/sweeps
DATASHEET_DOC ?= doc
PYTHON_EXE ?= python3
RUNS := $(SIGNOFF_BUILD)/signoff/pll/spec

datasheet:
	mkdir -p $(DATASHEET_DOC)
	for corner in $(SIGNOFF_CORNERS); do \
	    python3 doc/plot_tuning.py $(RUNS)/ring/$$corner/command.log circuits/pll_params.spice \
	        $(DATASHEET_DOC)/ring_tuning_$$corner.png "Ring tuning per band at $$corner (four extracted blocks)" || exit 1; \
	done
	python3 doc/plot_tuning.py --sweep $(SWEEPS)/ring_tuning.csv $(DATASHEET_DOC)/ring_tuning_temperature.png \
	    "Ring tuning per band against temperature (window ends and middle)"
	python3 doc/plot_lock.py $(RUNS)/loop/tt 1.8 $(DATASHEET_DOC)/lock_transient_tt.png \
	    "Lock from a 2 ns step at tt, N = 16: transistors and model"
	python3 doc/plot_phase_noise.py $(RUNS)/model/tt/phase_noise.csv $(DATASHEET_DOC)/phase_noise_tt.png \
	    "Phase noise at 800 MHz by source at tt, an estimate"
	python3 doc/plot_bandwidth.py $(SWEEPS)/model_n.csv $(DATASHEET_DOC)/bandwidth_n.png \
	    "Closed-loop bandwidth against N (model)"
	$(PYTHON_EXE) doc/plot_layout.py $(SIGNOFF_BUILD)/layout/pll_ring.gds $(DATASHEET_DOC)/pll_ring_layout.png
	$(PYTHON_EXE) doc/plot_layout.py $(SIGNOFF_BUILD)/layout/pll_bias.gds $(DATASHEET_DOC)/pll_bias_layout.png
	$(PYTHON_EXE) doc/plot_layout.py $(SIGNOFF_BUILD)/layout/pll_outbuf.gds $(DATASHEET_DOC)/pll_outbuf_layout.png
	$(PYTHON_EXE) doc/plot_layout.py $(SIGNOFF_BUILD)/layout/pll_clksel.gds $(DATASHEET_DOC)/pll_clksel_layout.png
	python3 doc/datasheet.py --build $(SIGNOFF_BUILD) --sweeps $(SWEEPS) --output $(DATASHEET_DOC)/datasheet.md

# the ring's tuning tables, then the trim table from them, out of a sign-off run's ring bench; both are
# committed, and RING_RUN names the run in the tables' header
ring-tables:
	test -n "$(RING_RUN)" || { echo "ring-tables: set RING_RUN to the run's name"; exit 1; }
	python3 -m model.fit_ring $(RUNS)/ring "$(RING_RUN)"
	python3 -m model.trim_table

# the lock detector's UP and DN thresholds at each corner, out of one run's lockdet bench logs
# (a sign-off run's unless LOCKDET_LOGS says otherwise); committed, and LOCKDET_RUN names the run
LOCKDET_LOGS ?= $(RUNS)/lockdet/{corner}/command.log

lockdet-tables:
	test -n "$(LOCKDET_RUN)" || { echo "lockdet-tables: set LOCKDET_RUN to the run's name"; exit 1; }
	python3 -m model.fit_lockdet "$(LOCKDET_LOGS)" "$(LOCKDET_RUN)"
