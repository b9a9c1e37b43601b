# OWN EXTRACTION OF THE FIRST INTEGRATOR
# Magic's netlist from signoff, with its parallel fingers merged, for the benches of linsd.
EXTRACTED := $(BUILD)/extracted

all: $(EXTRACTED)/linsd_integ1.merged.spice

$(EXTRACTED)/linsd_integ1.spice: $(BUILD)/layout/linsd_integ1.gds spice/linsd_integ1.spice signoff/integ1.toml
	signoff extract signoff/integ1.toml linsd_integ1

$(EXTRACTED)/linsd_integ1.merged.spice: tools/merge_extracted.py $(EXTRACTED)/linsd_integ1.spice $(BUILD)/layout/linsd_integ1.gds | $(BUILD)/.layout-deps
	$(PYTHON) tools/merge_extracted.py $(EXTRACTED)/linsd_integ1.spice --layout $(BUILD)/layout/linsd_integ1.gds --out $@
