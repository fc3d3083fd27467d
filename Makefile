# ============================================================================
# Makefile: GOATS build and whole-circuit run
# ============================================================================

BUILD    := build
IVERILOG := iverilog -g2012
SIGNOFF  := signoff
PYTHON   := $(PYTHON_EXE)

CONTROLLER := rtl/goats_ctrl.sv
COSIM      := rtl/goats_ctrl_cosim.sv

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: all sim layout picture

all: $(BUILD)/goats_ctrl.vvp layout

DRAWN := goats_amp_core goats_out

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# drawn blocks
# Magic writes each block's cells and a GDS into its own folder under
# magic/, and the GDS beside it gains the EXTBlock layer that Magic leaves
# off its rppd resistors.
$(BUILD)/layout/%.gds: layout/%.tcl layout/magic_common.tcl layout/extblock.py
	rm -rf $(BUILD)/layout/magic/$*
	mkdir -p $(BUILD)/layout/magic/$*
	cd $(BUILD)/layout/magic/$* && $(MAGIC) ../../../../layout/$*.tcl < /dev/null > magic.log 2>&1 \
	    || { cat magic.log; exit 1; }
	grep -q "^$* bbox" $(BUILD)/layout/magic/$*/magic.log || { cat $(BUILD)/layout/magic/$*/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $(BUILD)/layout/magic/$*/$*.gds $@

# layout pictures for the design notes
picture: $(DRAWN:%=$(BUILD)/layout/%.gds)
	$(PYTHON) layout/render.py $(BUILD)/layout/goats_amp_core.gds $(LAYERS) doc/goats_amp_core.png
	$(PYTHON) layout/render.py $(BUILD)/layout/goats_out.gds $(LAYERS) doc/goats_out.png 900 300

# controller for d_cosim
$(BUILD)/goats_ctrl.vvp: $(COSIM) $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -o $@ $(COSIM) $(CONTROLLER)

$(BUILD):
	mkdir -p $@

# whole circuit at the typical corner
sim: all
	$(SIGNOFF) sim signoff/goats.toml system --corner tt -j 2 --out $(BUILD)/system

# ---------------------------------------------------------------- model
# The model bench at the three corners, then the model's full-range DC sweeps
# of path A and of the pair with the parameters and the goats_isense sweep
# that each corner's run wrote. The six sweeps run three at a time.
MODEL_OUT := $(BUILD)/model
MODEL_RUN  = $(SIGNOFF) sim signoff/goats.toml model --corner tt,slow,fast -j 3 --out $(MODEL_OUT)

.PHONY: model linearity
model: all
	$(MODEL_RUN)

linearity: model
	python3 model/linearity.py --build $(MODEL_OUT) --output doc/linearity.md --jobs 3 \
	    --command "$(MODEL_RUN)" \
	    tt=$(MODEL_OUT)/spec/model/tt slow=$(MODEL_OUT)/spec/model/slow fast=$(MODEL_OUT)/spec/model/fast

# ---------------------------------------------------------------- controller
# Testbench and reset test in Icarus, the stock OpenROAD flow, and the
# routed block's picture for the design note.
FLOW_GDS := $(BUILD)/flow/results/ihp-sg13g2/goats_ctrl/base/6_final.gds

.PHONY: logic flow flow-picture

logic:
	$(SIGNOFF) sim signoff/goats.toml logic --corner tt --out $(BUILD)/logic

flow:
	$(SIGNOFF) sim signoff/goats.toml flow --corner tt --out $(BUILD)/flow_run

$(FLOW_GDS): $(CONTROLLER) flow/config.mk flow/run.sh $(wildcard flow/*.sdc flow/*.tcl)
	sh flow/run.sh

flow-picture: $(FLOW_GDS)
	$(PYTHON) layout/render.py $< $(LAYERS) doc/goats_ctrl.png 560 560

# sign-off of every configuration, then the open items
# A configuration that ends SIGNOFF FAIL or ERROR fails the target only after
# every configuration has run, so one report shows all of them. The short
# tests run beside the sign-off, since both take minutes and share nothing,
# and their log is printed once they end.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# own scripts against their known cases
.PHONY: test
test:
	@test -n "$(PYTHON)" || { echo "make: PYTHON_EXE is not set; it names the Python with the klayout module" >&2; exit 1; }
	$(PYTHON) tests/rules_test.py
	python3 -m unittest tests/test_crossings_report.py
	python3 -m unittest tests/test_characteristics.py
	python3 -m unittest tests/test_plots.py tests/test_pair_plots.py
	python3 -m unittest tests/test_characterisation.py
	python3 -m unittest tests/model_bench_test.py
	python3 -m unittest tests/test_flow_figures.py tests/test_logic.py
	python3 -m unittest tests/test_ugf_spread.py

.PHONY: check
check: all | $(BUILD)
	@status=0; \
	$(MAKE) --no-print-directory test > $(BUILD)/test.log 2>&1 & tests=$$!; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	wait $$tests || { echo "make: the short tests failed" >&2; status=1; }; \
	echo; echo "make test:"; cat $(BUILD)/test.log; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- receiver current reads
# Both read methods of a receiver current at 5, 20, 50 and 100 uA with
# mismatch, 30 samples at each corner, outside CI. About 20 minutes on 2
# cores. pair-plots adds the pair bench at tt for its curves and draws both
# plots of the datasheet's receiver current read.
PAIR_READ_RUN := $(SIGNOFF) sim mismatch/pair_read.toml pair_read --corner tt,slow,fast --at i_read=5u,20u,50u,100u -j 2 --out $(BUILD)/pair_read
PAIR_WAVE_RUN := $(SIGNOFF) sim signoff/goats.toml pair --corner tt -j 1 --out $(BUILD)/pair_wave

.PHONY: pair-mismatch pair-plots
pair-mismatch: all
	$(PAIR_READ_RUN)

pair-plots: pair-mismatch
	$(PLOT_PYTHON) -m pip install --quiet matplotlib
	$(PAIR_WAVE_RUN)
	$(PLOT_PYTHON) plots/pair_plots.py \
	    --wave $(BUILD)/pair_wave/spec/pair/tt/pair.txt \
	    --wave-caption "Pair reads of 5, 20, 50 and 100 uA at tt, whole circuit, extracted core" \
	    --wave-output doc/goats_pair_read.png \
	    --errors $(BUILD)/pair_read/spec/values.csv --corners tt slow fast \
	    --errors-caption "Receiver current read error, 30 mismatch samples a point, extracted core" \
	    --errors-output doc/goats_pair_error.png

# ---------------------------------------------------------------- characterisation
# Datasheet figures that no locked row holds, at the three corners, outside
# CI. The bandwidth curve takes nine input levels and the plot is drawn from
# the curves that the deck wrote. About 15 minutes on 2 cores. A run whose
# rows miss fails the target only after every run and the plot, since the
# configuration's rows stand in signoff/pending.
CHAR_CONFIG := characterisation/characterisation.toml
CHAR_OUT    := $(BUILD)/characterisation
CHAR_SIM    := $(SIGNOFF) sim $(CHAR_CONFIG)
CHAR_LEVELS := 0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9

.PHONY: characterisation
characterisation: all
	$(PLOT_PYTHON) -m pip install --quiet matplotlib
	rm -rf $(CHAR_OUT)
	@status=0; \
	$(CHAR_SIM) supply_rejection bandwidth_level pad_short crosstalk --corner tt,slow,fast -j 2 --out $(CHAR_OUT)/figures || status=1; \
	$(CHAR_SIM) bandwidth_level --corner tt,slow,fast --at level=$(CHAR_LEVELS) -j 2 --out $(CHAR_OUT)/curve || status=1; \
	$(CHAR_SIM) injection --corner tt,slow,fast --at rsource=1k,100k -j 2 --out $(CHAR_OUT)/injection || status=1; \
	$(CHAR_SIM) off_isolation --corner tt,slow,fast --at c_cross=0,0.5f -j 2 --out $(CHAR_OUT)/off_isolation || status=1; \
	$(PLOT_PYTHON) plots/bandwidth_levels.py \
	    --runs tt   $(CHAR_OUT)/curve/spec/bandwidth_level/tt_*/bandwidth_curve.txt \
	    --runs slow $(CHAR_OUT)/curve/spec/bandwidth_level/slow_*/bandwidth_curve.txt \
	    --runs fast $(CHAR_OUT)/curve/spec/bandwidth_level/fast_*/bandwidth_curve.txt \
	    --caption "Path A -3 dB bandwidth, 1 kOhm source, 10 pF parallel 1 kOhm, extracted core" \
	    --output doc/goats_bandwidth_levels.png || status=1; \
	exit $$status

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the crossings outside CI, then doc/crossings.md
# from signoff's tables. The system bench runs two crossings at a time on one
# core each. With both paths the whole set took 67 minutes on 2 cores, beside
# other runs.
CROSSING_CONFIG  := crossings/crossings.toml
CROSSINGS        := slow ss_hot ff_hot_low sf_cold fs_cold ss_passive_bcs ff_passive_wcs
CROSSING_BENCHES := startup shifter leakage gain loop bandwidth rails quiescent powerup powerdown isense
CROSSING_SAMPLES := 5
CROSSING_OUT     := $(BUILD)/crossings

.PHONY: crossings
crossings: all test
	rm -rf $(CROSSING_OUT)
	@status=0; \
	for crossing in $(CROSSINGS); do \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$crossing -j 2 \
	        --out $(CROSSING_OUT)/$$crossing/benches || status=1; \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) offset --corner $$crossing --samples $(CROSSING_SAMPLES) -j 2 \
	        --out $(CROSSING_OUT)/$$crossing/offset || status=1; \
	done; \
	printf '%s\n' $(CROSSINGS) | xargs -P 2 -I CROSSING \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) system --corner CROSSING -j 1 \
	    --out $(CROSSING_OUT)/CROSSING/system || status=1; \
	python3 crossings/report.py --root $(CROSSING_OUT) --crossings "$(CROSSINGS)" \
	    --parts "benches offset system" \
	    --config signoff/goats.limits.toml --config crossings/crossings.limits.toml \
	    --command "$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner CROSSING -j 2 --out $(CROSSING_OUT)/CROSSING/benches" \
	    --command "$(SIGNOFF) sim $(CROSSING_CONFIG) offset --corner CROSSING --samples $(CROSSING_SAMPLES) -j 2 --out $(CROSSING_OUT)/CROSSING/offset" \
	    --command "$(SIGNOFF) sim $(CROSSING_CONFIG) system --corner CROSSING -j 1 --out $(CROSSING_OUT)/CROSSING/system" \
	    --output doc/crossings.md || status=1; \
	exit $$status

# ---------------------------------------------------------------- core crossings
# The amplifier core's shortest benches at the hot crossings and at typical
# devices at both temperature ends. They make one section of doc/crossings.md,
# so the record of make crossings stays as it is.
CORE_CROSSINGS := ss_hot ff_hot_low tt_cold tt_hot
CORE_BENCHES   := ugf_spread loop bandwidth quiescent idle
CORE_OUT       := $(BUILD)/crossings_core

.PHONY: crossings-core
crossings-core: all test
	rm -rf $(CORE_OUT)
	@status=0; \
	for crossing in $(CORE_CROSSINGS); do \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) $(CORE_BENCHES) --corner $$crossing -j 2 \
	        --out $(CORE_OUT)/$$crossing/benches || status=1; \
	done; \
	python3 crossings/report.py --root $(CORE_OUT) --crossings "$(CORE_CROSSINGS)" \
	    --parts "benches" --section "Amplifier core benches" \
	    --config signoff/goats.limits.toml --config crossings/crossings.limits.toml \
	    --command "$(SIGNOFF) sim $(CROSSING_CONFIG) $(CORE_BENCHES) --corner CROSSING -j 2 --out $(CORE_OUT)/CROSSING/benches" \
	    --output doc/crossings.md || status=1; \
	exit $$status

# ---------------------------------------------------------------- datasheet
# The characteristics table comes from the last sign-off run of each
# configuration, so run make check first.
SIGNOFF_RUNS := $(BUILD)/signoff

.PHONY: datasheet
datasheet:
	python3 doc/characteristics.py \
	    --config signoff/goats.toml=$(SIGNOFF_RUNS)/goats \
	    --config signoff/goats_core.toml=$(SIGNOFF_RUNS)/goats_core \
	    --config signoff/goats_out.toml=$(SIGNOFF_RUNS)/goats_out \
	    --pending signoff/pending --datasheet doc/datasheet.md

# Plot decks run through a configuration outside signoff/, so CI never runs
# them, and the picture script draws what they wrote. The model's plots read
# the runs and sweeps of make linearity, which also writes doc/linearity.md
# again from the same runs.
PLOT_PYTHON := python3
PLOT_CONFIG := plots/plots.toml
PLOT_OUT    := $(BUILD)/plots

.PHONY: plots
plots: all linearity
	$(PLOT_PYTHON) -m pip install --quiet matplotlib
	rm -rf $(PLOT_OUT)
	$(SIGNOFF) sim $(PLOT_CONFIG) loop_curve --corner tt --at vin_frac=0.1,0.5,0.9 -j 2 --out $(PLOT_OUT)/loop
	$(PLOT_PYTHON) plots/plots.py \
	    --loop $(PLOT_OUT)/loop/spec/loop_curve/*/loop_curve.txt \
	    --loop-caption "Buffer loop gain at tt into 10 pF parallel 1 kOhm, extracted core" \
	    --loop-output doc/goats_loop.png \
	    --model $(MODEL_OUT) --corners tt slow fast \
	    --model-command "$(MODEL_RUN)" \
	    --linearity-caption "Model DC linearity error in 1 mV steps, from make linearity" \
	    --linearity-output doc/goats_linearity.png \
	    --tap-caption "10% to 90% tap step, transistors (extracted core, other blocks schematic) and model" \
	    --tap-output doc/goats_tap_step.png
