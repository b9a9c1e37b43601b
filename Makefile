PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp
BUILD := build
CONFIG := signoff/linsd.toml

.PHONY: all test clean
all:

include $(sort $(wildcard mk/*.mk))

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD) spec

# MAIN JOB
# The modulator converting a -6 dBFS sine at typical, and its spectrum.
.PHONY: sine
sine: all
	signoff sim $(CONFIG) modulator_sine --corner tt
	$(PYTHON) tools/plot_spectrum.py build/signoff/linsd.sim.modulator_sine/spec --out $(BUILD)/sine/spectrum.png
