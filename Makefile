# ============================================================================
# Makefile  -  netlists, logic and tests of the parterre clock generator
# ============================================================================

CELLS      := bias dco_stage dco_buf tspc23 vsdtc bbpd clock_switch ref_buf
XSCHEMRC   := xschem/xschemrc
NETLISTDIR := build/netlist
PYTHON     ?= python3

XSCHEM_HOME := $(CURDIR)/build/xschem_home

NETLISTS := $(CELLS:%=$(NETLISTDIR)/%.sp) build/kit_cells.sp

.PHONY: all deps netlists test lock lock-periods logic-bench clean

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

# whole loop for seven periods after an aligned 32 ps start error (about an hour of CPU)
lock-periods: deps netlists
	signoff sim signoff/parterre.toml lock_periods --corner tt

# behavioural loop around the logic, in Icarus
logic-bench:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_parterre_loop.vvp \
	    rtl/fcw_accumulator.sv rtl/dtc_control.sv rtl/loop_integrator.sv \
	    rtl/parterre_logic.sv rtl/tb/tb_parterre_loop.sv
	vvp -n build/logic/tb_parterre_loop.vvp

clean:
	rm -rf build
