# ============================================================================
# Makefile
# Netlists, logic and checks of Ankaline
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3

.PHONY: all netlist cosim test filter signoff clean

all: netlist cosim

# ---------------------------------------------------------------- netlists
# xschem needs its own folder under HOME, and a memory undo buffer when
# several instances start in the same second.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- logic
# The calibration logic runs inside the calibrate bench through d_cosim.
cosim: build/cosim/calibrate.vvp

build/cosim/calibrate.vvp: benches/calibrate_cosim.sv rtl/ankaline_cal.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- checks
test: all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

filter: all
	signoff sim signoff/ankaline.toml filter --corner tt

signoff: all
	signoff run signoff/ankaline.toml

clean:
	rm -rf build
