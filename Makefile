# ------------------------------------------------------------------
# Makefile    build, simulate and test the draintimer macro
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

LEAVES := bitcell replica_cell precharge column_mux write_driver sense_amp \
          trim_delay inverter nand2 nand3 nor2 dff
NETLISTS := $(LEAVES:%=build/spice/%.spice)

.PHONY: all netlist clean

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

clean:
	rm -rf build
