# ============================================================================
# Makefile
# Netlists, logic and checks of Ankaline
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON   ?= python3
comma    := ,

.PHONY: all netlist cosim test filter filter-mismatch filter-duty signoff clean model-cases

all: netlist cosim layout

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

# ---------------------------------------------------------------- layout
# Magic draws the two-port core from its script, and KLayout renders the
# view in doc/. The GDS is built, never committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP     := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout png coupling

layout: build/layout/twoport.gds

build/layout/twoport.gds: layout/twoport.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/twoport.tcl \
	    < /dev/null > build/layout/twoport.log 2>&1
	@test -s $@ || { tail -20 build/layout/twoport.log; echo "Magic wrote no $@"; exit 1; }

png: doc/twoport_layout.png

# Capacitance-only extraction of the drawn core by Magic, then the coupling
# of the path nodes to each other and to a and b. The extraction runs in a
# folder of its own, since Magic writes an .ext file for every cell there.
COUPLING        := build/coupling
COUPLING_MAX_FF := 50

coupling: build/layout/twoport.gds
	@rm -rf $(COUPLING)
	@mkdir -p $(COUPLING)
	cd $(COUPLING) && printf '%s\n' 'gds read ../layout/twoport.gds' 'load twoport' 'extract all' \
	    'ext2spice cthresh 0' 'ext2spice -o twoport.spice' 'quit -noprompt' \
	    | magic -dnull -noconsole -rcfile $(MAGICRC) > extract.log 2>&1
	@test -s $(COUPLING)/twoport.spice || { tail -20 $(COUPLING)/extract.log; echo "coupling: Magic wrote no $(COUPLING)/twoport.spice"; exit 1; }
	PYTHONPATH=python $(PYTHON) -m ankaline_meas.coupling $(COUPLING)/twoport.spice --max-ff $(COUPLING_MAX_FF)

# Datasheet plots from the folders of the last whole signoff run
SIGNOFF_RUN ?= build/signoff/ankaline/spec

.PHONY: plots

plots: png
	PYTHONPATH=python $(PYTHON) -m ankaline_meas.plots $(SIGNOFF_RUN) doc

doc/twoport_layout.png: build/layout/twoport.gds layout/plot.py
	klayout -zz -rd gds=$< -rd lyp=$(LYP) -rd png=$@ -r layout/plot.py

# ---------------------------------------------------------------- checks
test: all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# Pending rows do not fail the target; run.sh says which they are.
filter: all
	bash tools/run.sh bench filter

# Three fixed-seed mismatch samples of the filter at typical, outside CI
filter-mismatch: all
	signoff sim -j 3 signoff/ankaline.toml filter --corner tt --samples 3

# The filter at typical with the datasheet's extreme clock duties, outside CI.
# The two runs go side by side, each with its own folder and log.
DUTIES := 48 52

filter-duty: all
	@for duty in $(DUTIES); do \
	    signoff sim -D clock_duty=$$duty signoff/ankaline.toml filter --corner tt \
	        --out build/filter_duty_$$duty > build/filter_duty_$$duty.log 2>&1 & \
	done; wait
	@for duty in $(DUTIES); do \
	    log=build/filter_duty_$$duty.log; \
	    line=$$(grep -E '^filter tt: ' $$log | sed 's/^filter tt://; s/,/ /g'); \
	    image=$$(echo " $$line " | grep -oE ' image_dbc=[-+0-9.eE]+ '); \
	    loss=$$(echo " $$line " | grep -oE ' insertion_loss_db=[-+0-9.eE]+ '); \
	    [ -n "$$image" ] && [ -n "$$loss" ] \
	        || { tail -20 $$log; echo "filter-duty: no image or loss at $$duty%, see $$log"; exit 1; }; \
	    echo "duty $$duty%:$$image$$loss" | tr -s ' '; \
	done

signoff: all
	signoff run signoff/ankaline.toml

# ---------------------------------------------------------------- model cases
# The logic bench climbs on the model with the parameters that the model
# bench's block runs give at each corner. This rewrites tests/cases from
# fresh runs of the four corners side by side.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-cases: all
	-signoff sim -j 4 signoff/ankaline.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) > build/model.log 2>&1
	@for corner in $(MODEL_CORNERS); do \
	    params=build/signoff/ankaline.sim.model/spec/model/$$corner/model.params; \
	    grep -q "^model $$corner: notch_code=" build/model.log && test -s $$params \
	        || { cat build/model.log; echo "model-cases: the model bench failed at $$corner"; exit 1; }; \
	    { echo "# Generated by make model-cases: model.params of the model bench at corner $$corner"; \
	      cat $$params; } > tests/cases/model_$$corner.params; \
	    echo "tests/cases/model_$$corner.params"; \
	done

# ---------------------------------------------------------------- blocks
# Block benches behind figures of the design notes, run on the schematics
# at typical with plain ngspice. They are not sign-off benches.
BLOCKS    := build/blocks
RUN_BLOCK := bash benches/blocks/run_block.sh
SEEDS     := 1 2 3 4 5 6 7 8

.PHONY: blocks block-tsection block-preamp block-strongarm block-ladder block-power-down

blocks: block-tsection block-preamp block-strongarm block-ladder block-power-down

block-tsection: netlist
	@mkdir -p $(BLOCKS)
	cp benches/blocks/tsection_ac.sp $(BLOCKS)/
	$(RUN_BLOCK) $(BLOCKS)/tsection_ac.sp best_code loss_db ideal_capacitor_loss_db

block-power-down: netlist
	@mkdir -p $(BLOCKS)
	cp benches/blocks/power_down.sp $(BLOCKS)/
	$(RUN_BLOCK) $(BLOCKS)/power_down.sp power_down_ua

block-preamp: netlist
	@mkdir -p $(BLOCKS)
	cp benches/blocks/preamp_gain.sp $(BLOCKS)/
	$(RUN_BLOCK) $(BLOCKS)/preamp_gain.sp gain gain_from_input

# One copy of the deck for each mismatch seed, then the spread of the offsets
block-strongarm: netlist
	@mkdir -p $(BLOCKS)
	@rm -f $(BLOCKS)/strongarm_seed_*.txt
	@for seed in $(SEEDS); do \
	    deck=$(BLOCKS)/strongarm_offset_$$seed.sp; \
	    sed "s/^\.option seed = .*/.option seed = $$seed/" benches/blocks/strongarm_offset.sp > $$deck; \
	    grep -q "^\.option seed = $$seed$$" $$deck || { echo "$$deck: seed not set"; exit 1; }; \
	    $(RUN_BLOCK) $$deck offset_mv hysteresis_mv > $(BLOCKS)/strongarm_seed_$$seed.txt || exit 1; \
	    echo "seed $$seed: $$(tr '\n' ' ' < $(BLOCKS)/strongarm_seed_$$seed.txt)"; \
	done
	@cat $(BLOCKS)/strongarm_seed_*.txt | awk '/^offset_mv = / { n++; sum += $$3; square += $$3 * $$3 } \
	    END { if (n != $(words $(SEEDS))) { print "strongarm: offsets missing"; exit 1 } \
	          mean = sum / n; sigma = sqrt((square - n * mean * mean) / (n - 1)); \
	          printf "offset_mean_mv = %.3f\noffset_sigma_mv = %.3f\n", mean, sigma }'

# The first-cut ladder with ideal switches, as built and with the two-port 312 ps later
block-ladder:
	@mkdir -p $(BLOCKS)
	cp benches/blocks/ladder_ideal.sp $(BLOCKS)/
	sed -e 's/^\.param delay .*/.param delay    = 312e-12/' -e 's/ladder_ideal\.txt/ladder_delayed.txt/' \
	    benches/blocks/ladder_ideal.sp > $(BLOCKS)/ladder_delayed.sp
	grep -q '^\.param delay    = 312e-12$$' $(BLOCKS)/ladder_delayed.sp
	cd $(BLOCKS) && ngspice -b ladder_ideal.sp > ladder_ideal.log 2>&1 && ngspice -b ladder_delayed.sp > ladder_delayed.log 2>&1
	PYTHONPATH=python $(PYTHON) -m ankaline_meas.npath $(BLOCKS)/ladder_ideal.txt $(BLOCKS)/ladder_ideal.sp
	PYTHONPATH=python $(PYTHON) -m ankaline_meas.npath $(BLOCKS)/ladder_delayed.txt $(BLOCKS)/ladder_delayed.sp

# ---------------------------------------------------------------- crossings
# Each bench of crossings/crossings.toml once at each of its corners, run
# outside CI. Two signoff runs of one bench share and empty one output
# folder, so the corners of a bench run in turn. The calibrate bench runs in
# a lane of its own beside the others, which keeps two simulations going.
CROSSINGS        := crossings/crossings.toml
CROSSING_LOGS    := build/crossings
CROSSING_CORNERS := ff_hot_low ss_low_passives ff_high_passives
CROSSING_LANE_1  := calibrate
CROSSING_LANE_2  := phases startup tsection_ac preamp_gain strongarm_offset

.PHONY: crossings

crossings: netlist cosim
	@listed() { awk -v section="$$1" '$$0 == section { inside = 1; next } \
	    inside && /^name/ { gsub(/"/, "", $$3); print $$3; inside = 0 }' $(CROSSINGS) | sort | xargs; }; \
	benches=$$(echo $(CROSSING_LANE_1) $(CROSSING_LANE_2) | xargs -n 1 | sort | xargs); \
	corners=$$(echo $(CROSSING_CORNERS) | xargs -n 1 | sort | xargs); \
	[ "$$(listed '[[bench]]')" = "$$benches" ] \
	    || { echo "crossings: $(CROSSINGS) lists benches $$(listed '[[bench]]'), the lanes $$benches"; exit 1; }; \
	[ "$$(listed '[[corner]]')" = "$$corners" ] \
	    || { echo "crossings: $(CROSSINGS) lists corners $$(listed '[[corner]]'), the Makefile $$corners"; exit 1; }
	@mkdir -p $(CROSSING_LOGS)
	@rm -f $(CROSSING_LOGS)/*.log $(CROSSING_LOGS)/*.failed
	@lane() { \
	    for bench in "$$@"; do \
	        for corner in $(CROSSING_CORNERS); do \
	            log=$(CROSSING_LOGS)/$$bench.$$corner.log; \
	            if signoff sim $(CROSSINGS) $$bench --corner $$corner > $$log 2>&1 \
	               && grep -Eq "^$$bench $$corner: [a-z_0-9]+=" $$log; then \
	                grep -E "^$$bench $$corner: " $$log; \
	            else \
	                cat $$log; \
	                echo "$$bench $$corner: run failed, see $$log"; \
	                touch $(CROSSING_LOGS)/$$bench.$$corner.failed; \
	            fi; \
	        done; \
	    done; \
	}; \
	lane $(CROSSING_LANE_1) & \
	lane $(CROSSING_LANE_2); \
	wait
	@failed=$$(ls $(CROSSING_LOGS)/*.failed 2>/dev/null | wc -l); \
	if [ $$failed -ne 0 ]; then echo "crossings: $$failed runs failed"; exit 1; fi; \
	echo "crossings: all $(words $(CROSSING_CORNERS)) corners of $(words $(CROSSING_LANE_1) $(CROSSING_LANE_2)) benches ran"

# ---------------------------------------------------------------- flow
# The calibration logic through OpenROAD-flow-scripts on sky130hd, with
# its routing violations and its slack at the slow and fast corners
.PHONY: flow

flow:
	tclsh flow/ankaline_cal.tcl build/flow

# ---------------------------------------------------------------- recovery
# One transistor run at typical on the schematics, the two-port core
# included: a climb from code 14, then the multitone at the code it ends on.
RECOVERY := build/recovery

.PHONY: recovery

recovery: netlist build/cosim/recovery.vvp
	@mkdir -p $(RECOVERY)
	@rm -f $(RECOVERY)/recovery.txt $(RECOVERY)/recovery.log $(RECOVERY)/start_code.txt
	cp benches/recovery.sp $(RECOVERY)/
	cd $(RECOVERY) && PDK_ROOT=$(PDK_ROOT) ngspice -b recovery.sp > recovery.log 2>&1 \
	    || { tail -20 recovery.log; echo "recovery: ngspice failed, see $(RECOVERY)/recovery.log"; exit 1; }
	PYTHONPATH=python $(PYTHON) -m ankaline_meas.recovery $(RECOVERY)

build/cosim/recovery.vvp: benches/recovery_cosim.sv rtl/ankaline_cal.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^
