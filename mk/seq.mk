SEQ_BUILD := $(BUILD)/seq
SEQ_RTL := rtl/linsd_seq.sv
IVERILOG := iverilog -g2012
VVP := vvp -n

.PHONY: seq seq-tb seq-reset

all: seq

seq: $(SEQ_BUILD)/linsd_seq.vvp $(SEQ_BUILD)/linsd_seq_cells.spice

$(SEQ_BUILD)/linsd_seq.vvp: rtl/linsd_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s linsd_seq_cosim -o $@ $^

$(SEQ_BUILD)/linsd_seq_cells.spice: $(SEQ_RTL) tools/seq_cells.py tools/seq_cells.tcl | $(BUILD)/.deps
	@mkdir -p $(@D)
	$(PYTHON) tools/seq_cells.py --rtl $(SEQ_RTL) --out $@

$(SEQ_BUILD)/%.vvp: benches/seq/%.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^

# RUN A BENCH
# A crash or a missing result line fails the target. A count above zero
# does not, since the sign-off tool judges it.
define seq_run
	@$(VVP) $(1) > $(2); status=$$?; cat $(2); \
	if [ $$status -ne 0 ]; then echo "$(1): vvp exited with $$status"; exit 1; fi; \
	if [ "$$(grep -c '^$(3) = [0-9][0-9]*$$' $(2))" -ne 1 ]; then \
		echo "$(1): no single '$(3) = N' line"; exit 1; fi
endef

seq-tb: $(SEQ_BUILD)/sequencer_tb.vvp
	$(call seq_run,$<,$(SEQ_BUILD)/sequencer_tb.log,errors)

seq-reset: $(SEQ_BUILD)/sequencer_reset.vvp
	$(call seq_run,$<,$(SEQ_BUILD)/sequencer_reset.log,unknown_outputs)
