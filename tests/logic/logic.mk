# Pasco logic: tests, reset bench and the d_cosim library. Included by the top-level
# Makefile; every path is relative to the project root, which is the working directory.
#
#   logic-build  Verilate and compile the C++ known-answer tests into build/logic/, and the
#                reference MASH's sequence printer build/logic/mash_sequence
#   logic-test   run them, the Icarus reset bench, and the reset bench's own self-test;
#                any failure fails the target; then check that rtl/pasco_gain_table.sv is what
#                tools/gen_gain_table.py writes
#   cosim-build  build/cosim/pasco_logic.so, pasco_logic under ngspice's d_cosim (Verilator)

# Keep the including Makefile's default goal.
LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_BUILD   := build/logic
COSIM_BUILD   := build/cosim
LOGIC_DIR     := tests/logic
LOGIC_RTL     := $(wildcard rtl/*.sv)
VERILATOR     ?= verilator
# No flags that tune for the host CPU (see the project's notes on the compiler).
LOGIC_VFLAGS  := -Wall --x-assign unique --x-initial unique -O2 -j 1 \
                 -CFLAGS "-O2 -std=c++17 -I$(abspath $(LOGIC_DIR))"
LOGIC_REF     := $(LOGIC_DIR)/mash_reference.cpp
LOGIC_HDRS    := $(LOGIC_DIR)/check.h $(LOGIC_DIR)/mash_reference.h $(LOGIC_DIR)/divider_expect.h

LOGIC_TESTS := $(LOGIC_BUILD)/test_mash/test_mash \
               $(LOGIC_BUILD)/test_divctl/test_divctl \
               $(LOGIC_BUILD)/test_logic/test_logic \
               $(LOGIC_BUILD)/test_loopdeck/test_loopdeck \
               $(LOGIC_BUILD)/test_triangle/test_triangle \
               $(LOGIC_BUILD)/test_lockdet/test_lockdet \
               $(LOGIC_BUILD)/test_regs/test_regs \
               $(LOGIC_BUILD)/test_seq/test_seq \
               $(LOGIC_BUILD)/test_gain_table/test_gain_table \
               $(LOGIC_BUILD)/test_core/test_core

.PHONY: logic-build logic-test cosim-build

logic-build: $(LOGIC_TESTS) $(LOGIC_BUILD)/mash_sequence

# The reference MASH's output sequence for a constant input, for the divider bench's
# fractional case (benches/divider.sh).
$(LOGIC_BUILD)/mash_sequence: $(LOGIC_DIR)/mash_sequence.cpp $(LOGIC_REF) $(LOGIC_HDRS)
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) -O2 -std=c++17 -Wall -Wextra -I$(LOGIC_DIR) -o $@ $(LOGIC_DIR)/mash_sequence.cpp $(LOGIC_REF)

# $(1) test name, $(2) top module, $(3) RTL files
define logic_test_rule
$(LOGIC_BUILD)/$(1)/$(1): $(LOGIC_DIR)/$(1).cpp $(LOGIC_REF) $(LOGIC_HDRS) $(3)
	@mkdir -p $(LOGIC_BUILD)/$(1)
	$(VERILATOR) --cc --exe --build $(LOGIC_VFLAGS) --public-flat-rw --top-module $(2) \
	  --Mdir $(LOGIC_BUILD)/$(1)/obj -o $(abspath $(LOGIC_BUILD)/$(1)/$(1)) \
	  $(3) $(abspath $(LOGIC_DIR)/$(1).cpp) $(abspath $(LOGIC_REF))
endef

$(eval $(call logic_test_rule,test_mash,pasco_mash,rtl/pasco_mash.sv))
$(eval $(call logic_test_rule,test_divctl,pasco_divctl,rtl/pasco_divctl.sv))
$(eval $(call logic_test_rule,test_logic,pasco_logic,$(LOGIC_RTL)))
$(eval $(call logic_test_rule,test_loopdeck,pasco_logic,$(LOGIC_RTL)))
$(eval $(call logic_test_rule,test_triangle,pasco_triangle,rtl/pasco_triangle.sv))
$(eval $(call logic_test_rule,test_lockdet,pasco_lockdet,rtl/pasco_lockdet.sv))
$(eval $(call logic_test_rule,test_regs,pasco_regs,rtl/pasco_regs.sv))
$(eval $(call logic_test_rule,test_seq,pasco_seq,rtl/pasco_seq.sv rtl/pasco_gain_table.sv))
$(eval $(call logic_test_rule,test_gain_table,pasco_gain_table,rtl/pasco_gain_table.sv))
$(eval $(call logic_test_rule,test_core,pasco_core,$(LOGIC_RTL)))

logic-test: logic-build
	@set -e; for t in $(LOGIC_TESTS); do echo "== $$t"; $$t; done
	@echo "== benches/reset.sh"; mkdir -p $(LOGIC_BUILD); \
	 out=$$(bash benches/reset.sh 2> $(LOGIC_BUILD)/reset.err) || { cat $(LOGIC_BUILD)/reset.err; echo "logic-test: the reset bench could not run"; exit 1; }; \
	 cat $(LOGIC_BUILD)/reset.err; echo "$$out"; \
	 [ "$$out" = "unknown_bits = 0" ] || { echo "logic-test: FAIL, output bits unknown after reset"; exit 1; }; \
	 grep -q '^reset bench: reset_tb: sequence_mismatches = 0$$' $(LOGIC_BUILD)/reset.err \
	   || { echo "logic-test: FAIL, the Icarus run's (n, sel) sequence differs from the expected one"; exit 1; }
	@echo "== benches/reset.sh self-test (F left undriven: unknown bits must be seen)"; \
	 out=$$(RESET_TB_FLOAT_F=1 bash benches/reset.sh 2> $(LOGIC_BUILD)/reset_float.err) \
	   || { cat $(LOGIC_BUILD)/reset_float.err; echo "logic-test: the reset self-test could not run"; exit 1; }; \
	 echo "$$out"; \
	 n=$$(echo "$$out" | sed -n 's/^unknown_bits = \([0-9][0-9]*\)$$/\1/p'); \
	 [ -n "$$n" ] && [ "$$n" -gt 0 ] || { echo "logic-test: FAIL, the reset bench did not see undriven inputs"; exit 1; }
	@echo "== rtl/pasco_gain_table.sv against its generator"; mkdir -p $(LOGIC_BUILD); \
	 python3 tools/gen_gain_table.py $(LOGIC_BUILD)/pasco_gain_table.sv > /dev/null \
	   || { echo "logic-test: tools/gen_gain_table.py failed"; exit 1; }; \
	 cmp -s $(LOGIC_BUILD)/pasco_gain_table.sv rtl/pasco_gain_table.sv \
	   || { echo "logic-test: FAIL, rtl/pasco_gain_table.sv is not what tools/gen_gain_table.py writes"; exit 1; }
	@echo "== $(LOGIC_BUILD)/mash_sequence (x = 0: zeros; x = 40000 over 4096 cycles: sum 2500 within 4; a bad x fails)"; \
	 z=$$($(LOGIC_BUILD)/mash_sequence 0 8 | tr '\n' ' '); [ "$$z" = "0 0 0 0 0 0 0 0 " ] \
	   || { echo "logic-test: FAIL, mash_sequence 0 8 printed '$$z'"; exit 1; }; \
	 s=$$($(LOGIC_BUILD)/mash_sequence 40000 4096 | awk '{ s += $$1; n++; if ($$1 < -3 || $$1 > 4) bad++ } END { if (n != 4096 || bad) print "x"; else print s }'); \
	 awk -v s="$$s" 'BEGIN { exit !(s != "x" && s - 2500 <= 4 && 2500 - s <= 4) }' \
	   || { echo "logic-test: FAIL, mash_sequence 40000 4096 summed to '$$s', not 2500 within 4"; exit 1; }; \
	 if $(LOGIC_BUILD)/mash_sequence 70000 8 > /dev/null 2>&1; then echo "logic-test: FAIL, mash_sequence took x = 70000"; exit 1; fi
	@echo "logic-test: all passed"

# ---- d_cosim library ---------------------------------------------------------------------
# ngspice's vlnggen script Verilates the sources with its shim (one input and one output
# vector) and links the shared library, named after the first *.v file that it is given.
# The RTL is .sv, so a one-file wrapper, build/cosim/pasco_logic.v, includes every
# rtl/*.sv and names the library pasco_logic.so.
COSIM_RTL := $(wildcard rtl/*.sv)

cosim-build: $(COSIM_BUILD)/pasco_logic.so

$(COSIM_BUILD)/pasco_logic.so: $(COSIM_RTL) $(LOGIC_DIR)/logic.mk
	@[ -n "$(COSIM_RTL)" ] || { echo "cosim-build: no rtl/*.sv"; exit 1; }
	@rm -rf $(COSIM_BUILD)/pasco_logic_obj_dir $@
	@mkdir -p $(COSIM_BUILD)
	@{ echo "// Generated by tests/logic/logic.mk for ngspice vlnggen. Do not edit."; \
	   for f in $(abspath $(COSIM_RTL)); do echo "\`include \"$$f\""; done; } > $(COSIM_BUILD)/pasco_logic.v
	cd $(COSIM_BUILD) && ngspice vlnggen -- --top-module pasco_logic -Wno-fatal pasco_logic.v \
	  > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	@[ -s $@ ] || { echo "cosim-build: vlnggen made no library (see $(COSIM_BUILD)/vlnggen.log)"; \
	   tail -n 30 $(COSIM_BUILD)/vlnggen.log; exit 1; }
	@[ "$$(grep -c '^VL_DATA' $(COSIM_BUILD)/pasco_logic_obj_dir/inputs.h)" = 1 ] && \
	 grep -q '^VL_DATA([0-9]*,in,26,0)$$' $(COSIM_BUILD)/pasco_logic_obj_dir/inputs.h && \
	 [ "$$(grep -c '^VL_DATA' $(COSIM_BUILD)/pasco_logic_obj_dir/outputs.h)" = 1 ] && \
	 grep -q '^VL_DATA([0-9]*,out,22,0)$$' $(COSIM_BUILD)/pasco_logic_obj_dir/outputs.h || \
	 { rm -f $@; echo "cosim-build: the library's ports are not one in[26:0] and one out[22:0]"; exit 1; }
	@echo "cosim-build: wrote $@"

.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
