# Tintap build and checks

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DAC_RUN := build/signoff/tintap.sim.dac/spec/dac/tt

.PHONY: all dac test pytest signoff rtl netlists venv clean

all: dac

# Set up Python
venv: $(VENV)/.ready
$(VENV)/.ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet numpy scipy pytest matplotlib
	touch $@

# Build the Icarus image of the logic
rtl: build/rtl/tintap_ctrl.vvp
build/rtl/tintap_ctrl.vvp: rtl/tintap_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Type out the regular netlists
netlists:
	python3 scripts/generate_netlists.py

# Run the whole circuit at the typical corner and plot its transfer curve
dac: venv rtl
	signoff sim signoff/tintap.toml dac --corner tt
	python3 scripts/plot_transfer.py $(DAC_RUN)/transfer.csv doc/transfer.png

# Run the unit tests, then every sign-off configuration
test: pytest signoff

pytest: venv rtl
	python3 -m pytest -v tests

signoff: venv rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
