export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

DESIGN := design/braze_design.toml
CROSSINGS := slow,fast_low,ss_bcs,ff_wcs
CROSSING_BENCHES := core_tc startup_ramp lsup_tran lsdn_tran trim_step comparator

.PHONY: all build netlists layout rules top test pytest signoff core-tc comparator close crossings top-second-seed sequences device-voltages loop-steps trim-step vreg-peak tc-skew clean

all: build top

build: netlists vlng

netlists: $(NETLISTS)

# ten or more xschem runs in one second can cut a netlist short without undo_type memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

include rtl/vlng.mk

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/braze_core.gds build/layout/braze_amp.gds

build/layout/braze_core.gds: layout/braze_core.tcl layout/draw.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/braze_core.tcl > braze_core.log 2>&1 < /dev/null \
		&& test -s braze_core.gds || (tail -20 braze_core.log; false)

# The core's rule clears build/layout, so the amplifier comes after it and
# is drawn in a folder of its own.
build/layout/braze_amp.gds: layout/braze_amp.tcl layout/draw.tcl build/layout/braze_core.gds
	@rm -rf build/layout/amp && mkdir -p build/layout/amp
	cd build/layout/amp && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/braze_amp.tcl > braze_amp.log 2>&1 < /dev/null \
		&& test -s braze_amp.gds || (tail -20 braze_amp.log; false)
	cp build/layout/amp/braze_amp.gds $@

# own measure of LU.b and the wide-metal spaces, beside the kit's deck in signoff
rules: layout
	$(PYTHON) layout/rules.py build/layout/braze_core.gds
	$(PYTHON) layout/rules.py build/layout/braze_amp.gds

# BENCHES
top: build
	signoff sim signoff/braze.toml top --corner tt --samples 0

# DESIGN RUNS
# Kept out of CI, with their results recorded in doc/design_review.rst.
core-tc: netlists
	signoff sim $(DESIGN) core_tc --corner tt --out build/design/core_tc

crossings: build
	signoff sim $(DESIGN) $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/design/crossings

sequences: build
	signoff sim $(DESIGN) sequence_absent sequence_late sequence_dropout sequence_en --corner tt,slow,fast --out build/design/sequences

device-voltages: build
	signoff sim $(DESIGN) device_voltages --corner fast --at tramp=1u,100u --out build/design/device_voltages

# A run that stops counts as a miss of its sample.
top-second-seed: build
	signoff sim $(DESIGN) top --corner slow,fast --seed 2 --at tmax=2n --out build/design/second_seed

# the held code's drift on VREF when the trim carries 5 mV of input offset
tc-skew: build
	signoff sim $(DESIGN) tc_skew_pos tc_skew_neg --corner tt,slow,fast --out build/design/tc_skew

comparator: build
	signoff sim $(DESIGN) comparator --corner slow,fast,fast_low --out build/design/comparator

close: build
	signoff sim $(DESIGN) close --corner tt,slow,fast --out build/design/close

loop-steps: build
	signoff sim $(DESIGN) step_amp step_prereg --corner tt,slow,fast --samples 0 --out build/design/loop_steps

trim-step: build
	signoff sim $(DESIGN) trim_step --corner tt,slow,fast --samples 0 --out build/design/trim_step

vreg-peak: build
	signoff sim $(DESIGN) vreg_peak --corner fast,ff_wcs --samples 0 --at tramp=1u,100u --out build/design/vreg_peak

# LOGIC AND FLOW
# The flow works in build/flow, and flow-plot draws its routed GDS into doc/img.
.PHONY: flow flow-plot

flow:
	flow/run.sh

flow-plot: flow
	$(PYTHON_EXE) doc/layout_plots.py braze_cal

# MODEL RECORDS
# Each runs its block runs inside the command at tt and writes its record into the run folder.
.PHONY: model-psrr model-ripple model-yield noise

model-psrr: netlists
	signoff sim $(DESIGN) model_psrr --corner tt --out build/design/model_psrr

model-ripple: netlists
	signoff sim $(DESIGN) model_ripple --corner tt --out build/design/model_ripple

model-yield: netlists
	signoff sim $(DESIGN) model_yield --corner tt --out build/design/model_yield

noise: netlists
	signoff sim $(DESIGN) noise --corner tt --out build/design/noise

# TESTS
test: build pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
