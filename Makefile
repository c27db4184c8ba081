export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists layout rules top test pytest signoff core-tc comparator clean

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

layout: build/layout/braze_core.gds

build/layout/braze_core.gds: layout/braze_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/braze_core.tcl > braze_core.log 2>&1 < /dev/null \
		&& test -s braze_core.gds || (tail -20 braze_core.log; false)

# own measure of LU.b and the wide-metal spaces, beside the kit's deck in signoff
rules: layout
	$(PYTHON) layout/rules.py build/layout/braze_core.gds

# BENCHES
top: build
	signoff sim signoff/braze.toml top --corner tt --samples 0

# design runs kept out of CI; results are recorded in doc/design_review.rst
core-tc: netlists
	sim/run tt benches/blocks/core_tc.sp

comparator: netlists
	sim/run fast benches/blocks/comparator.sp

# TESTS
test: build pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
