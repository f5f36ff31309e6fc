# ---------------------------------------------------------------
# Makefile   THURS benches, sign-off and tests
# ---------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: test signoff pytest stage bench review crossings layout png logic flow plots draw-plots

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	    $(PYTHON) -m thurs.runtimes build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

# The drawn core's GDS, from its Magic script (build/ is never committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/gds/thurs_core.gds

layout:
	@mkdir -p build/gds
	@rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/thurs_core.tcl </dev/null >build/gds/thurs_core.log 2>&1
	@test -s $(CORE_GDS) || { tail -20 build/gds/thurs_core.log; echo "layout: no GDS written"; exit 1; }

# A small picture of the core, doc/thurs_core_layout.png
png: layout
	$${PYTHON_EXE:-python3} layout/png.py $(CORE_GDS) doc/thurs_core_layout.png

# One bench at one corner, e.g. make bench BENCH=stability CORNER=ss_hot
bench: layout
	signoff sim signoff/thurs.toml $(BENCH) --corner $(CORNER)

stage: layout
	signoff sim signoff/thurs.toml stage --corner $(CORNER) --samples 0

# Design-review benches, recorded in doc/design_review.rst. They simulate the
# core's schematic, and only the sine run takes its extracted netlist.
REVIEW := benches/review.toml

review:
	signoff sim $(REVIEW) sequence --corner ss_cold --schematic --out build/review/sequence_ss_cold
	signoff sim $(REVIEW) sequence --corner ff_hot --schematic --out build/review/sequence_ff_hot
	signoff sim $(REVIEW) trim_change --corner tt --schematic --out build/review/trim_change_tt
	for corner in tt ss_cold ss_hot ff_hot; do \
	    for bench in switch ota_op clockgen subdac; do \
	        signoff sim $(REVIEW) $$bench --corner $$corner --schematic --out build/review/$${bench}_$$corner || exit 1; \
	    done; \
	done

# The 9 MHz sine through the stage at ss_cold, about half an hour on one thread
.PHONY: sine-run

sine-run: layout
	signoff sim $(REVIEW) sine --corner ss_cold --out build/review/sine_ss_cold

# Each block's shortest bench at the crossings of the ranges
CROSSINGS := ss_cold ss_bcs_hot ss_bcs_cold ff_wcs_hot ff_hot_low ff_cold_high
BLOCK_BENCHES := comparator trim stability startup ota_op switch clockgen subdac

crossings: layout
	for corner in $(CROSSINGS); do \
	    for bench in $(BLOCK_BENCHES); do \
	        signoff sim $(REVIEW) $$bench --corner $$corner --schematic --out build/crossings/$${bench}_$$corner || exit 1; \
	    done; \
	done

# Real-number model on the typical case, or on any, e.g. make model-run PARAMS=case.txt OUT=out.txt
MODEL_SOURCES := model/thurs_model_params.sv model/thurs_stage_model.sv \
                 model/thurs_backend_model.sv model/thurs_adc_model.sv model/thurs_model_tb.sv
MODEL_VVP     := build/model/thurs_model.vvp

.PHONY: model model-run

$(MODEL_VVP): $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

model: $(MODEL_VVP)
	vvp -n $(MODEL_VVP) +params=tests/cases/model_typical.txt +out=build/model/typical.txt

model-run: $(MODEL_VVP)
	@test -n "$(PARAMS)" -a -n "$(OUT)" || { echo "model-run: give PARAMS=file and OUT=file"; exit 1; }
	vvp -n $(MODEL_VVP) +params=$(PARAMS) +out=$(OUT)

# Logic bench and reset test in Icarus, and the logic's OpenROAD flow, outside sign-off
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

flow:
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

# The model over the eight mismatch seeds at tt, four at a time; each seed's
# tone record and spectrum figures stay in its run folder
SEED_JOBS ?= 4

.PHONY: model-seeds

model-seeds: layout
	signoff sim signoff/thurs.toml model --corner tt --samples 8 -j $(SEED_JOBS) --out build/model_seeds

# ---------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------
# Each run has its own folder under build/plots, and at most PLOT_JOBS run at
# once. The longest run is listed first so that it starts first.
PLOTS_DIR    := build/plots
WORST_CORNER ?= ff_hot
PLOT_JOBS    ?= 3
PLOT_RUNS    := agreement_tt model_tt model_$(WORST_CORNER) settling_tt trim_tt

plots: layout
	@mkdir -p $(PLOTS_DIR)
	$(MAKE) -j$(PLOT_JOBS) $(addprefix plot-run-,$(PLOT_RUNS))
	$(MAKE) draw-plots

draw-plots:
	$(PYTHON) doc/plots.py --model $(PLOTS_DIR)/model_tt --worst $(PLOTS_DIR)/model_$(WORST_CORNER) \
	    --agreement $(PLOTS_DIR)/agreement_tt --settling $(PLOTS_DIR)/settling_tt \
	    --trim $(PLOTS_DIR)/trim_tt --work $(PLOTS_DIR)/drawing --out doc

plot-run-%:
	@bench=$(firstword $(subst _, ,$*)); corner=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	config=signoff/thurs.toml; test $$bench = trim && config=signoff/thurs_core.toml; \
	echo "signoff sim $$config $$bench --corner $$corner -j 1 --out $(PLOTS_DIR)/$*"; \
	signoff sim $$config $$bench --corner $$corner -j 1 --out $(PLOTS_DIR)/$* >$(PLOTS_DIR)/$*.log 2>&1 \
	    || { tail -5 $(PLOTS_DIR)/$*.log; echo "plots: $$bench at $$corner failed"; exit 1; }
