# LOGIC

PDK_ROOT ?= /opt/pdk

LOGIC_SOURCES := rtl/channel_ctrl.sv rtl/channel_ctrl_cosim.sv
LOGIC_COSIM_DIR := build/cosim
LOGIC_SMOKE_DIR := build/logic_smoke

.PHONY: cosim test-logic

cosim: $(LOGIC_COSIM_DIR)/channel_ctrl.so

# vlnggen names the library after the first source ending in .v, so a build
# from .sv sources comes out as a bare .so and is renamed. It also exits with
# status 0 on a failed build, so the library itself is checked.
$(LOGIC_COSIM_DIR)/channel_ctrl.so: $(LOGIC_SOURCES)
	rm -rf $(LOGIC_COSIM_DIR)
	mkdir -p $(LOGIC_COSIM_DIR)
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen -- -j 1 --top-module channel_ctrl_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $(LOGIC_COSIM_DIR)/.so || { cat $(LOGIC_COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(LOGIC_COSIM_DIR)/.so $@

test-logic: cosim
	rm -rf $(LOGIC_SMOKE_DIR)
	mkdir -p $(LOGIC_SMOKE_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOGIC_SMOKE_DIR)/
	cd $(LOGIC_SMOKE_DIR) && PDK=ihp-sg13g2 ngspice -b ../../tests/cases/ctrl_smoke.sp \
		> ctrl_smoke.log 2>&1; status=$$?; \
		grep -E '^[a-z0-9_]+ = ' ctrl_smoke.log; \
		test $$status -eq 0 && grep -q '^smoke_failures = 0$$' ctrl_smoke.log
