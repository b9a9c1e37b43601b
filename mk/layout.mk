LAYOUT_BUILD := $(BUILD)/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/linsd_integ1.gds

.PHONY: layout layout-png
all: layout

layout: $(LAYOUT_GDS)

# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so each
# build gets its own folder to avoid clashing with a PCell run elsewhere on the machine.
$(LAYOUT_GDS): layout/integ1.py spice/linsd_integ1.spice | $(BUILD)/.layout-deps
	@mkdir -p $(LAYOUT_BUILD)/tmp
	TMPDIR=$(abspath $(LAYOUT_BUILD)/tmp) $(PYTHON) layout/integ1.py --gds $@

layout-png: layout/integ1.py spice/linsd_integ1.spice | $(BUILD)/.layout-deps
	@mkdir -p $(LAYOUT_BUILD)/tmp
	TMPDIR=$(abspath $(LAYOUT_BUILD)/tmp) $(PYTHON) layout/integ1.py --gds $(LAYOUT_GDS) --png doc/img/integ1_layout.png

$(BUILD)/.layout-deps: $(BUILD)/.deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore gdstk==1.0.2 klayout==0.30.12
	touch $@
