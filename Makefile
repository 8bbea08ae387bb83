# ------------------------------------------------------------------
# Makefile    build, simulate and test the draintimer macro
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= python3
PYTHON_EXE ?= python3

LEAVES := bitcell replica_cell precharge column_mux write_driver sense_amp \
          trim_delay inverter nand2 nand3 nor2 wl_driver wl_header detector delay_cell dff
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

benches/smoke.sp: benches/gen_smoke.py draintimer/deck.py draintimer/stimulus.py draintimer/runner.py \
                  draintimer/netlist.py signoff/draintimer.toml $(wildcard spice/*.sp)
	$(PYTHON) benches/gen_smoke.py

benches/input_window.sp: benches/gen_input_window.py draintimer/deck.py
	$(PYTHON) benches/gen_input_window.py

benches/power_up.sp: benches/gen_power_up.py draintimer/deck.py
	$(PYTHON) benches/gen_power_up.py

spice/array.sp: spice/gen_array.py
	$(PYTHON) spice/gen_array.py

# ------------------------------------------------------------------
# Drawn column group
# ------------------------------------------------------------------
# Magic stops with exit 0 after a Tcl error, so the log is searched
# and the GDS is counted before it is trusted. The LVS schematic is
# the leaf netlists and the group's own level without its estimated
# wire loads, which the drawn wiring replaces.

GROUP_LEAVES := precharge column_mux write_driver sense_amp trim_delay nand2 inverter

.PHONY: layout
layout: build/layout/column_group.gds build/layout/column_group.spice

build/layout/column_group.gds: layout/column_group.tcl layout/draw.tcl layout/gds_shapes.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_group.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	@! grep -n "Error" build/layout/magic.log || { rm -f $@; exit 1; }
	$(PYTHON_EXE) layout/gds_shapes.py $@ column_group || { rm -f $@; exit 1; }

build/layout/column_group.spice: $(GROUP_LEAVES:%=build/spice/%.spice) spice/column_group.sp
	@mkdir -p build/layout
	cat $(GROUP_LEAVES:%=build/spice/%.spice) > $@
	sed '/^[cC]/d' spice/column_group.sp >> $@

# ------------------------------------------------------------------
# Main job, tests and sign-off
# ------------------------------------------------------------------
# smoke writes and reads four words of the whole macro at tt. check is
# what CI runs: the unit tests, then every sign-off configuration.

smoke: netlist benches
	signoff sim signoff/draintimer.toml smoke --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: netlist benches layout test
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- CPU time of each bench ----"; \
	$(PYTHON) benches/cpu_report.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------
# crossings runs each block's shortest bench at the crossings of the
# ranges and writes doc/crossings.rst. trim_range runs the split bench
# with 40 samples at the five corners and writes doc/trim_range.rst.

.PHONY: crossings trim_range

crossings: netlist benches
	$(PYTHON) benches/crossings.py

trim_range: netlist
	$(PYTHON) benches/trim_range.py
