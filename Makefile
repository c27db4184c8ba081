export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists top test pytest signoff core-tc comparator loop-steps trim-step vreg-peak clean

all: build top

build: netlists vlng

netlists: $(NETLISTS)

# ten or more xschem runs in one second can cut a netlist short without undo_type memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

include rtl/vlng.mk

# BENCHES
top: build
	signoff sim signoff/braze.toml top --corner tt --samples 0

# design runs kept out of CI; results are recorded in doc/design_review.rst
core-tc: netlists
	sim/run tt benches/blocks/core_tc.sp

comparator: netlists
	sim/run fast benches/blocks/comparator.sp

DESIGN := design/braze_design.toml

loop-steps: netlists
	@set -e; for corner in tt slow fast; do for bench in step_amp step_prereg; do \
	  signoff sim $(DESIGN) $$bench --corner $$corner --samples 0 --out build/design/$$bench-$$corner; done; done

trim-step: netlists
	@set -e; for corner in tt slow fast; do \
	  signoff sim $(DESIGN) trim_step --corner $$corner --samples 0 --out build/design/trim_step-$$corner; done

vreg-peak: netlists
	@set -e; for corner in fast ff_wcs; do for tramp in 1u 100u; do \
	  signoff sim $(DESIGN) vreg_peak --corner $$corner --samples 0 --at tramp=$$tramp --out build/design/vreg_peak-$$corner-$$tramp; done; done

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
