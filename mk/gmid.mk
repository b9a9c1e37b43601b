GMID_TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss_cold ff_hot,$(BUILD)/gmid/$(device)_$(corner).csv))

.PHONY: gmid
all: gmid
gmid: $(BUILD)/gmid/.done

$(BUILD)/gmid/.done: tools/gmid.py | $(BUILD)/.deps
	$(PYTHON) tools/gmid.py build
	touch $@
