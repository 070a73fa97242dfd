# ============================================================================
# Makefile  -  netlists, logic and tests of the parterre clock generator
# ============================================================================

CELLS      := bias dco_stage dco_stage_plain dco_buf tspc23 tspc23_end mmd_word vsdtc bbpd clock_switch ref_buf retime_gate
XSCHEMRC   := xschem/xschemrc
NETLISTDIR := build/netlist
PYTHON     ?= python3
CORNER     ?= tt

XSCHEM_HOME := $(CURDIR)/build/xschem_home

NETLISTS := $(CELLS:%=$(NETLISTDIR)/%.sp) build/kit_cells.sp

.PHONY: all deps netlists test lock lock-lsb lock-swaps lock-carry logic-bench dtc-seeds dtc-window noise-budget model-wander model-carry retime-gate clean

all: deps netlists

# Python packages that the measurements and the benches import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, and CI runs with an empty HOME
$(NETLISTDIR)/%.sp: xschem/cells/%.sch $(XSCHEMRC) xschem/symbols/nmos_lvt.sym xschem/symbols/pmos_lvt.sym
	@mkdir -p $(NETLISTDIR) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(NETLISTDIR) -N $*.sp $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/kit_cells.sp: tools/kit_cells.py
	@mkdir -p build
	$(PYTHON) tools/kit_cells.py $@

test: deps netlists
	$(PYTHON) -m pytest -q tests

# closed loop on transistors at the typical corner, with its figures
lock: deps netlists
	signoff sim signoff/parterre.toml lock --corner tt

# the lock run again with the fine code one LSB up (about an hour of CPU)
lock-lsb: deps netlists
	signoff sim signoff/parterre.toml lock_lsb --corner tt --out build/sim/lock_lsb

# the loop closed on the behavioural DCO and divider, then on the transistor divider
lock-swaps: deps netlists
	signoff sim signoff/parterre.toml swap_model swap_divider --corner tt --out build/sim/lock_swaps

# ten transistor periods in lock on the 511/512 carry with the dither on
lock-carry: deps netlists
	signoff sim signoff/parterre.toml lock_carry --corner tt --out build/sim/lock_carry

# DTC pair over 64 mismatch seeds at one corner (about an hour of CPU)
dtc-seeds: deps netlists
	signoff sim signoff/parterre.toml dtc_seeds --corner $(CORNER) --out build/sim/dtc_seeds64_$(CORNER)

# every code of each listed part's own 2.0 GHz window (SEEDS=5,17 CORNER=ff_cold)
dtc-window: deps netlists
	@test -n "$(SEEDS)" || { echo "dtc-window: give the seeds, e.g. SEEDS=5,17"; exit 1; }
	DTC_SEEDS=$(SEEDS) signoff sim signoff/parterre.toml dtc_window --corner $(CORNER) \
	    --out build/sim/dtc_window_$(CORNER)

# model transfer at half and twice the budget's wander, at every corner
model-wander: deps netlists
	for corner in tt ss_hot ff_cold; do \
	    signoff sim signoff/parterre.toml model_wander --corner $$corner \
	        --out build/sim/model_wander_$$corner || exit 1; \
	done

# model holds at the fine carries with the dco deck's kicks, at every corner
model-carry: deps netlists
	for corner in tt ss_hot ff_cold; do \
	    signoff sim signoff/parterre.toml model_carry --corner $$corner \
	        --out build/sim/model_carry_$$corner || exit 1; \
	done

# the detector's gated retiming clock against a freeze pattern, at every corner
retime-gate: deps netlists
	signoff sim signoff/parterre.toml retime_gate --corner tt,ss_hot,ff_cold -j 3 \
	    --out build/sim/retime_gate

# loop core and control logic around the behavioural model, in Icarus
logic-bench:
	$(PYTHON) benches/logic_bench.py

clean:
	rm -rf build

# phase noise and jitter budget at the three corners (estimates from device noise)
noise-budget: deps netlists
	signoff sim signoff/parterre.toml noise_budget --corner tt,ss_hot,ff_cold -j 2 --out build/sim/noise_budget
	$(PYTHON) tools/plot_noise.py doc/noise_budget.png build/sim/noise_budget/spec/noise_budget/*/noise_budget.json
