MODEL_BUILD := $(BUILD)/model
MODEL_SOURCES := model/linsd_loop.sv model/linsd_model_main.sv rtl/linsd_seq.sv
VERILATOR ?= verilator
MODEL_PARAMS ?= tests/cases/model_landed.params
MODEL_JOBS ?= 2
MODEL_RUN = $(PYTHON) model/loop_model.py --params $(MODEL_PARAMS) --jobs $(MODEL_JOBS)

.PHONY: model model-level model-rc model-dc model-phases

all: model

model: $(MODEL_BUILD)/linsd_model

# Verilator builds into its own object folder. Without Verilator the build stops here, so that no
# run of the model falls back on a stale or missing binary.
$(MODEL_BUILD)/linsd_model: $(MODEL_SOURCES) mk/model.mk
	@command -v $(VERILATOR) >/dev/null || { echo "model: $(VERILATOR) not found, the loop model cannot be built" >&2; exit 1; }
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -Wno-fatal -Wno-lint -Wno-style -O3 -j 2 \
		--top-module linsd_model_main -Mdir $(MODEL_BUILD)/obj -o linsd_model \
		-CFLAGS -O2 $(MODEL_SOURCES)
	cp $(MODEL_BUILD)/obj/linsd_model $@

# SWEEPS
# Each writes its record in runs/model/, a failed row included, and fails when a row failed.
model-level: model | $(BUILD)/.deps
	@mkdir -p runs/model
	$(MODEL_RUN) level --out runs/model/level.txt

model-rc: model | $(BUILD)/.deps
	@mkdir -p runs/model
	$(MODEL_RUN) rc --out runs/model/rc.txt

model-dc: model | $(BUILD)/.deps
	@mkdir -p runs/model
	$(MODEL_RUN) dc --out runs/model/dc.txt

# The model's 2,048-bit figure over 32 start phases at each corner, against the transistor records
# of the sign-off of commit 22a34d2 (first integrator extracted).
model-phases: model | $(BUILD)/.deps
	@mkdir -p runs/model
	$(PYTHON) model/record_phases.py --jobs $(MODEL_JOBS) --out runs/model/phases.txt \
		--record-run "sign-off of commit 22a34d2, .ci/run on a clean clone, first integrator extracted" \
		--corner tt runs/model/params_tt.txt 73.92 \
		--corner ss_cold runs/model/params_ss_cold.txt 79.04 \
		--corner ff_hot runs/model/params_ff_hot.txt 68.92
