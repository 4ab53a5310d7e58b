# Tintap build and checks

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DAC_RUN := build/signoff/tintap.sim.dac/spec/dac/tt

.PHONY: all dac test pytest signoff rtl netlists layout venv clean

all: dac

# Set up Python
venv: $(VENV)/.ready
$(VENV)/.ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet numpy scipy pytest matplotlib klayout
	touch $@

# Build the Icarus image of the logic
rtl: build/rtl/tintap_ctrl.vvp
build/rtl/tintap_ctrl.vvp: rtl/tintap_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Draw the core and mark its resistors for extraction
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := interp replica pmirror nmirror
layout:
	rm -rf build/layout
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null
	for cell in $(LAYOUT_CELLS); do \
		python3 layout/mark_resistors.py build/layout/magic/$$cell.gds build/layout/$$cell.gds || exit 1; \
	done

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
