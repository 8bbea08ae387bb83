# ------------------------------------------------------------------
# Makefile    build, simulate and test the draintimer macro
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

LEAVES := bitcell replica_cell precharge column_mux write_driver sense_amp \
          trim_delay inverter nand2 nand3 nor2 wl_driver wl_header dff
NETLISTS := $(LEAVES:%=build/spice/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist benches smoke test check clean

all: netlist

# ------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------
# xschem leaves no netlist when HOME lacks a .xschem folder, so make it.

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice "$(HOME)/.xschem"
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ------------------------------------------------------------------
# Generated benches
# ------------------------------------------------------------------

benches: benches/smoke.sp benches/input_window.sp benches/power_up.sp

benches/smoke.sp: benches/gen_smoke.py draintimer/deck.py draintimer/stimulus.py
	$(PYTHON) benches/gen_smoke.py

benches/input_window.sp: benches/gen_input_window.py draintimer/deck.py
	$(PYTHON) benches/gen_input_window.py

benches/power_up.sp: benches/gen_power_up.py draintimer/deck.py
	$(PYTHON) benches/gen_power_up.py

spice/array.sp: spice/gen_array.py
	$(PYTHON) spice/gen_array.py

# ------------------------------------------------------------------
# Main job, tests and sign-off
# ------------------------------------------------------------------
# smoke writes and reads four words of the whole macro at tt. check is
# what CI runs: the unit tests, then every sign-off configuration.

smoke: netlist benches
	signoff sim signoff/draintimer.toml smoke --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: netlist benches test
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
