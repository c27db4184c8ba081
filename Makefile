export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists top test pytest signoff core-tc comparator close clean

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

DESIGN := design/braze_design.toml

comparator: netlists
	@set -e; for corner in slow fast fast_low; do \
	  signoff sim $(DESIGN) comparator --corner $$corner --out build/design/comparator_$$corner -j 1; \
	done

close: netlists
	@set -e; for corner in tt slow fast; do \
	  signoff sim $(DESIGN) close --corner $$corner --samples 10 --out build/design/close_$$corner -j 2; \
	done

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
