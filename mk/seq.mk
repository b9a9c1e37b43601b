SEQ_BUILD := $(BUILD)/seq
SEQ_RTL := rtl/linsd_seq.sv
IVERILOG := iverilog -g2012
VVP := vvp -n
VERILATOR ?= verilator
SEQ_TB_SOURCES := benches/seq/sequencer_tb.sv model/linsd_loop.sv $(SEQ_RTL)

.PHONY: seq seq-tb seq-reset

all: seq

seq: $(SEQ_BUILD)/linsd_seq.vvp $(SEQ_BUILD)/linsd_seq_cells.spice $(SEQ_BUILD)/sequencer_tb

$(SEQ_BUILD)/linsd_seq.vvp: rtl/linsd_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s linsd_seq_cosim -o $@ $^

$(SEQ_BUILD)/linsd_seq_cells.spice: $(SEQ_RTL) tools/seq_cells.py tools/seq_cells.tcl | $(BUILD)/.deps
	@mkdir -p $(@D)
	$(PYTHON) tools/seq_cells.py --rtl $(SEQ_RTL) --out $@

$(SEQ_BUILD)/%.vvp: benches/seq/%.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^

# VERILATOR BENCH
# The bench drives the loop model, so it is built by Verilator in its own object folder. Its
# output goes to a log, so that no line of the build is read as a figure.
VERILATOR_CHECK = command -v $(VERILATOR) >/dev/null || { echo "seq-tb: $(VERILATOR) not found, sequencer_tb cannot be built or run" >&2; exit 1; }

$(SEQ_BUILD)/sequencer_tb: $(SEQ_TB_SOURCES) mk/seq.mk
	@$(VERILATOR_CHECK)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 2 \
		--top-module sequencer_tb -Mdir $(SEQ_BUILD)/sequencer_tb.obj -o sequencer_tb \
		$(SEQ_TB_SOURCES) > $(SEQ_BUILD)/sequencer_tb.build.log 2>&1 || \
		{ cat $(SEQ_BUILD)/sequencer_tb.build.log >&2; echo "seq-tb: the Verilator build failed" >&2; exit 1; }
	cp $(SEQ_BUILD)/sequencer_tb.obj/sequencer_tb $@

# RUN A BENCH
# A crash or a missing result line fails the target. A count above zero
# does not, since the sign-off tool judges it.
define seq_run
	@$(1) > $(2); status=$$?; cat $(2); \
	if [ $$status -ne 0 ]; then echo "$(1): exited with $$status"; exit 1; fi; \
	if [ "$$(grep -c '^$(3) = [0-9][0-9]*$$' $(2))" -ne 1 ]; then \
		echo "$(1): no single '$(3) = N' line"; exit 1; fi
endef

seq-tb: $(SEQ_BUILD)/sequencer_tb
	@$(VERILATOR_CHECK)
	$(call seq_run,$<,$(SEQ_BUILD)/sequencer_tb.log,errors)

seq-reset: $(SEQ_BUILD)/sequencer_reset.vvp
	$(call seq_run,$(VVP) $<,$(SEQ_BUILD)/sequencer_reset.log,unknown_outputs)
