# Tintap build and checks

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DAC_RUN := build/signoff/tintap.sim.dac/spec/dac/tt

BACKGROUND_RUN := build/signoff/tintap.sim.background/spec/background/tt

.PHONY: all dac background test pytest signoff rtl model netlists layout rules picture crossings finds seeds noise linearity venv clean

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

# Compile the Verilog-A model
model: build/model/tintap.osdi
build/model/tintap.osdi: model/tintap.va
	mkdir -p build/model
	openvaf $< -o $@

# Draw the core and mark its resistors for extraction
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := interp replica pmirror nmirror
layout: venv
	rm -rf build/layout
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null
	for cell in $(LAYOUT_CELLS); do \
		python3 layout/mark_resistors.py build/layout/magic/$$cell.gds build/layout/$$cell.gds || exit 1; \
	done

# Draw the picture of the core for the README
picture: layout
	python3 scripts/plot_layout.py build/layout doc/core_layout.png

# Measure LU.b and the wide-metal spacing on the drawn cells
rules: venv layout
	python3 layout/check_rules.py $(LAYOUT_CELLS:%=build/layout/%.gds)

# Type out the regular netlists
netlists:
	python3 scripts/generate_netlists.py

# Run the whole circuit at the typical corner and plot its transfer curve
dac: venv rtl layout model
	signoff sim signoff/tintap.toml dac --corner tt
	python3 scripts/plot_transfer.py $(DAC_RUN)/transfer.csv doc/transfer.png
	python3 scripts/plot_step.py $(DAC_RUN) doc/full_scale_step.png
	python3 scripts/plot_calibration.py $(DAC_RUN) doc/calibration.png

# Run the background recalibration at the typical corner and plot its search
background: venv rtl layout model
	signoff sim signoff/tintap.toml background --corner tt
	python3 scripts/plot_background.py $(BACKGROUND_RUN) doc/background.png

# Run each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs_hot,ff_wcs_cold,sf_cold_high,fs_cold_low
CROSSING_BENCHES := stress rail_loop buffer_loop vi_loop startup residual
JOBS ?= 2
crossings: venv rtl layout model
	signoff sim extra/tintap_extra.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/crossings

# Measure the comparator and V-to-I offsets over mismatch seeds, outside CI
finds: venv rtl layout model
	signoff sim extra/tintap_extra.toml comparator_offset --corner tt,fast_hot --samples 20 -j $(JOBS) --out build/finds/comparator
	signoff sim extra/tintap_extra.toml vi_offset --corner tt --samples 60 -j $(JOBS) --out build/finds/vi

# Run the residual bench over 200 mismatch seeds at tt and the model over 300
# at each corner, outside CI
seeds: venv rtl layout model
	signoff sim signoff/tintap.toml residual --corner tt --samples 200 -j $(JOBS) --out build/seeds/residual
	signoff sim signoff/tintap.toml model_inl --corner tt,slow_cold,fast_hot --samples 300 -j $(JOBS) --out build/seeds/model_inl

# Estimate the output noise at tt from .noise at a static operating point, outside CI
noise: venv layout model
	signoff sim extra/tintap_extra.toml noise --corner tt --schematic --out build/noise

# Plot INL and DNL of the model over the 30 seeds of a run at tt
# Without MODEL_RUN the model bench runs its 30 seeds at tt first.
LINEARITY_RUN := build/linearity/spec/model_inl
MODEL_RUN ?= $(LINEARITY_RUN)
$(LINEARITY_RUN):
	$(MAKE) venv rtl layout model
	signoff sim signoff/tintap.toml model_inl --corner tt --samples 30 -j $(JOBS) --out build/linearity

linearity: venv $(MODEL_RUN)
	python3 scripts/gather_sweeps.py $(MODEL_RUN) tt build/linearity.csv
	python3 scripts/plot_linearity.py --title "Model over 30 seeds at tt" build/linearity.csv doc/linearity.png

# Run the unit tests, then every sign-off configuration
test: pytest layout rules signoff

pytest: venv rtl
	python3 -m pytest -v tests

signoff: venv rtl layout model
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
