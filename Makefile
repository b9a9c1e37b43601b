PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp
BUILD := build
CONFIG := signoff/linsd.toml

.PHONY: all test clean deps
all: deps

# PYTHON PACKAGES
deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

include $(sort $(wildcard mk/*.mk))

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD) spec

# MAIN JOB
# The modulator converting a -6 dBFS sine at typical, and its spectrum.
.PHONY: sine
sine: all
	@echo "sine: one modulator_sine run at tt takes about 75 CPU-minutes on one core."
	@echo "sine: the ngspice log is build/signoff/linsd.sim.modulator_sine/spec/modulator_sine/tt/run.log"
	@signoff sim $(CONFIG) modulator_sine --corner tt; status=$$?; \
	$(PYTHON) tools/plot_spectrum.py build/signoff/linsd.sim.modulator_sine/spec --out $(BUILD)/sine/spectrum.png || status=1; \
	exit $$status
