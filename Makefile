# ============================================================================
# Makefile: GOATS build and whole-circuit run
# ============================================================================

BUILD    := build
IVERILOG := iverilog -g2012
SIGNOFF  := signoff
PYTHON   := $(PYTHON_EXE)

CONTROLLER := rtl/goats_ctrl.sv
COSIM      := rtl/goats_ctrl_cosim.sv

.PHONY: all sim

all: $(BUILD)/goats_ctrl.vvp

# controller for d_cosim
$(BUILD)/goats_ctrl.vvp: $(COSIM) $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -o $@ $(COSIM) $(CONTROLLER)

$(BUILD):
	mkdir -p $@

# whole circuit at the typical corner
sim: all
	$(SIGNOFF) sim signoff/goats.toml system --corner tt -j 2 --out $(BUILD)/system

# sign-off of every configuration, then the open items
# A configuration that ends SIGNOFF FAIL or ERROR fails the target only after
# every configuration has run, so one report shows all of them.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# own layout-rule script against its known cases
.PHONY: test
test:
	@test -n "$(PYTHON)" || { echo "make: PYTHON_EXE is not set; it names the Python with the klayout module" >&2; exit 1; }
	$(PYTHON) tests/rules_test.py

.PHONY: check
check: all test
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
