PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONTROLLER := $(BUILD)/controller/controller.so
PYTHON ?= python3
JOBS ?= 3

.PHONY: all netlists controller layouts pictures conversion convergence convergence-column convergence-overload \
	convergence-overload-ci convergence-resolution convergence-reset test crossings reset-mismatch noise-scurve \
	overload-idle feedback-race clean

all: netlists controller layouts

# LEAF NETLISTS
# xschem exits 1 without a netlist when HOME has no .xschem folder
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(@D)/$*.log; exit 1; }

# The comparator's layout is compared with its netlist less the estimated wire and
# drain loads, which the extraction replaces.
netlists: $(BUILD)/netlist/comparator_drawn.spice

$(BUILD)/netlist/comparator_drawn.spice: $(BUILD)/netlist/comparator.spice
	sed '/^C[0-9]* /d' $< >$@

# LAYOUTS
# Magic runs each script in build/layout, where it writes CELL.gds.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := $(BUILD)/layout/level_shifter.gds $(BUILD)/layout/coupling.gds $(BUILD)/layout/comparator.gds

layouts: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) >$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; cat $(@D)/$*.log; exit 1; }

# LAYOUT PICTURES
# committed in doc/ for the datasheet
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),python3)

pictures: doc/layout_level_shifter.png doc/layout_coupling.png doc/layout_comparator.png

doc/layout_%.png: $(BUILD)/layout/%.gds layout/picture.py
	$(PICTURE_PYTHON) layout/picture.py $< $@

# MAIN JOB
# Three conversions at typical and a table of their codes. A missed row makes signoff sim exit
# non-zero, which is not a failure of this target, so only a conversion that did not run fails it.
COLUMN_RUN := $(BUILD)/signoff/column.sim.column

conversion: all
	@NAHA_COLUMN_JOBS=$(JOBS) signoff sim signoff/column.toml column --corner tt -j $(JOBS) \
		|| echo "(signoff sim exited non-zero: a row missed or the run failed)"
	@$(PYTHON) -m naha_column.conversion --summary $(COLUMN_RUN)/spec/column/tt/command.log

# TIME-STEP CONVERGENCE
# Each study reruns its bench's signoff deck at typical under every solver setting. The signoff
# run only leaves the corner's header, netlist and deck, so its own rows may miss.
convergence: convergence-column convergence-overload convergence-overload-ci convergence-resolution

convergence-column: all
	-NAHA_COLUMN_JOBS=$(JOBS) signoff sim signoff/column.toml column --corner tt -j $(JOBS)
	NAHA_COLUMN_JOBS=$(JOBS) $(PYTHON) -m naha_column.convergence

# The overload ceiling study runs the deck's first 50 us, through the overexposed pixel's reset,
# on the column run's corner files.
convergence-overload: convergence-column
	$(PYTHON) -m naha_column.deck_convergence overload --column-run --stop 50u --parallel $(JOBS) \
		--figures inp_max_v inn_max_v input_min_v col_min_v

# The CI deck's whole run at typical, at ngspice's default reltol and at the deck's own 1e-4
convergence-overload-ci: all
	-signoff sim signoff/column.toml overload --corner tt -j $(JOBS)
	$(PYTHON) -m naha_column.deck_convergence overload --only default_2n reltol_2n --parallel $(JOBS)

convergence-resolution: all
	-signoff sim signoff/column.toml resolution --corner tt --at cm_frac=0.25 -j $(JOBS)
	$(PYTHON) -m naha_column.deck_convergence resolution --point tt_cm_frac_0.25 --parallel $(JOBS)

# The reset count is a mismatch figure at slow, so its study reruns the first of two samples there.
RESET_STUDY := $(BUILD)/reset_convergence

convergence-reset: all
	-signoff sim signoff/records/reset_count.toml reset_count --corner slow --samples 2 -j $(JOBS) --out $(RESET_STUDY)
	$(PYTHON) -m naha_column.deck_convergence reset_count --run $(RESET_STUDY) --point slow_sample_1 --parallel $(JOBS)

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# CROSSINGS
# outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/
CROSSING_CORNERS := ss_cold_rc_low,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot
CROSSINGS_RESOLUTION := signoff sim signoff/records/crossings.toml resolution \
	--corner $(CROSSING_CORNERS) --at cm_frac=0,0.5,1.0
CROSSINGS_BLOCKS := signoff sim signoff/records/crossings.toml wells ramp pixel --corner $(CROSSING_CORNERS)

crossings: all
	-$(CROSSINGS_RESOLUTION) -j $(JOBS) --out $(BUILD)/crossings/resolution
	-$(CROSSINGS_BLOCKS) -j $(JOBS) --out $(BUILD)/crossings/blocks
	$(PYTHON) -m naha_column.crossings signoff/records/crossings.toml doc/crossings.rst \
		$(BUILD)/crossings/resolution $(BUILD)/crossings/blocks \
		--command "$(CROSSINGS_RESOLUTION); $(CROSSINGS_BLOCKS)"

# RECORDED RUNS
# Not part of CI. signoff sim exits non-zero when a run fails, and the record counts
# such runs, so its status is not a make error here.
RESET_RUNS := $(BUILD)/reset_mismatch
RESET_SIM := signoff sim signoff/records/reset_count.toml reset_count --corner slow

reset-mismatch: all
	-$(RESET_SIM) -j $(JOBS) --out $(RESET_RUNS)
	$(PYTHON) -m naha_column.reset_record $(RESET_RUNS)/spec/reset_count doc/reset_count_mismatch.rst \
		--command "$(RESET_SIM)"

# The CI deck stops 20 us after the overexposed row. This run raises its stop time to
# take in a 1 ms idle at the fast corner, where leakage charges the floating inputs most.
IDLE_RUNS := $(BUILD)/overload_idle
IDLE_SIM := signoff sim signoff/records/overload_idle.toml overload_idle --corner fast --at stop_time=1160u

overload-idle: all
	-$(IDLE_SIM) -j $(JOBS) --out $(IDLE_RUNS)
	$(PYTHON) -m naha_column.idle_record $(IDLE_RUNS)/spec/overload_idle doc/overload_idle.rst \
		--command "$(IDLE_SIM)"

NOISE_RUNS := $(BUILD)/noise_scurve
NOISE_SIM := signoff sim signoff/records/noise_scurve.toml scurve --corner tt

noise-scurve: netlists
	$(NOISE_SIM) -j $(JOBS) --out $(NOISE_RUNS)
	$(PYTHON) -m naha_column.scurve_plot doc/scurve.png $(NOISE_RUNS)/spec/scurve/tt_cm_0.1/scurve_points.txt \
		$(NOISE_RUNS)/spec/scurve/tt_cm_0.35/scurve_points.txt

# CONTROLLER
# vlnggen names its library after the first .v source and skips .sv names,
# so the sources are linked under .v names and read with -sv.
CONTROLLER_RTL := rtl/controller.sv rtl/controller_cosim.sv

controller: $(CONTROLLER)

$(CONTROLLER): $(CONTROLLER_RTL)
	rm -rf $(@D)
	@mkdir -p $(@D)
	ln -s $(abspath rtl/controller.sv) $(@D)/controller.v
	ln -s $(abspath rtl/controller_cosim.sv) $(@D)/controller_cosim.v
	cd $(@D) && ngspice vlnggen -- -sv --top-module controller_cosim controller.v controller_cosim.v >vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no $@"; cat $(@D)/vlnggen.log; exit 1; }

clean:
	rm -rf $(BUILD)

# CONTROLLER BENCH
# The signoff bench run by itself: Verilator against the model, then the Icarus reset test.
.PHONY: controller-bench

controller-bench:
	$(PYTHON) -m naha_column.controller_bench --out $(BUILD)/controller_bench

# LAYOUT FLOW
# the controller through the stock OpenROAD flow, printing the flow bench's figures
.PHONY: flow

flow:
	flow/run.sh

# DATASHEET
# Results table and curves from the last `make test` run of the column configuration.
DATASHEET_RUN ?= $(BUILD)/signoff/column
DATASHEET_LABEL ?= run in $(DATASHEET_RUN)
.PHONY: datasheet

datasheet:
	$(PYTHON) -m naha_column.datasheet $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"

# FEEDBACK RACE
# Not part of CI: the comparator's input against its feedback current when the late clock
# rises, at 0.2 V, 30 mismatch samples at tt and slow (design failures note, offset).
feedback-race: netlists
	-signoff sim signoff/records/feedback_race.toml feedback_race --corner slow,tt --samples 30 -j $(JOBS) \
		--out $(BUILD)/feedback_race
	-signoff sim signoff/records/feedback_race.toml feedback_race --corner slow --samples 30 \
		--at late_frac=0.4,0.5,0.6,0.8,1.0 -j $(JOBS) --out $(BUILD)/feedback_race_late
