# VERILATOR MODEL FOR D_COSIM
VLNG_DIR := build/vlng
VLNG_SHIM := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
VLNG_FLAGS := --x-initial unique --x-assign unique

.PHONY: vlng

vlng: $(VLNG_DIR)/braze_cal_vlng.so

# A copy of the stock shim is built, which sets Verilator's random reset with a fixed seed, so that
# every flip-flop starts from a random but repeatable power-up state. The stock shim has no such
# setting, and the .model card's sim_args reached Verilator cut by one character in large decks.
# The copy also keeps its Verilator context alive, since the stock one frees it after setup.
# vlnggen names its output after the first .v file, and with .sv sources writes .so, which is renamed.
$(VLNG_DIR)/braze_cal_vlng.so: rtl/braze_cal.sv rtl/braze_cal_vlng.sv rtl/vlng.mk
	rm -rf $(VLNG_DIR) && mkdir -p $(VLNG_DIR)/shim
	ln -s $(VLNG_SHIM)/ngspice $(VLNG_DIR)/shim/ngspice
	cp $(VLNG_SHIM)/verilator_main.cpp $(VLNG_DIR)/shim/
	sed -e 's/^\( *\)Vlng \*topp{/\1contextp->randReset(2);\n\1contextp->randSeed(7);\n&/' \
	  -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
	  -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	  $(VLNG_SHIM)/verilator_shim.cpp > $(VLNG_DIR)/shim/verilator_shim.cpp
	grep -q 'randSeed(7)' $(VLNG_DIR)/shim/verilator_shim.cpp
	echo 'set sourcepath = ( $(abspath $(VLNG_DIR)/shim) $$sourcepath )' > $(VLNG_DIR)/.spiceinit
	cd $(VLNG_DIR) && SPICE_USERINIT_DIR=. ngspice vlnggen -- $(VLNG_FLAGS) --top-module braze_cal_vlng \
	  $(abspath rtl/braze_cal_vlng.sv) $(abspath rtl/braze_cal.sv) > vlnggen.log 2>&1
	mv $(VLNG_DIR)/.so $@

# LOGIC TESTBENCH
# The same script is signoff's logic bench.
.PHONY: logic-bench

logic-bench:
	@mkdir -p build/logic
	benches/logic.sh > build/logic/logic.log || (cat build/logic/logic.log; false)
	@cat build/logic/logic.log
	grep -q '^failures = 0$$' build/logic/logic.log
	grep -q '^unknown_outputs = 0$$' build/logic/logic.log
