# rindle-bias

SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/bias.toml
CROSSINGS := benches/records/crossings.toml
DIFFUSION := benches/records/diffusion.toml
RESISTOR := benches/records/resistor.toml
PTAT := benches/records/ptat.toml
PTAT_CROSSINGS := benches/records/ptat_crossings.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all run test signoff pytest venv montecarlo records crossings diffusion resistor startstates outputs logic layout plots clean
.PHONY: ptatspread ptatresistor ptatkick ptatmontecarlo ptatcrossings

all: run

# Create the Python environment for the project's own tests and scripts
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# Run the whole circuit at tt: power-up, trim through the pad, eight outputs
run: layout
	$(SIGNOFF) sim $(CONFIG) top --corner tt

# Run the sign-off and the project's own tests
test: signoff pytest

signoff: layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Record the untrimmed spread of 30 fixed-seed dies at each corner
montecarlo: $(PYTHON) layout
	$(PYTHON) scripts/montecarlo.py --samples 30

# Record the runs behind the design review, failures too
records: montecarlo
	-$(SIGNOFF) sim $(CONFIG) loop trimsweep --corner tt,slow_cold,fast_hot
	-$(SIGNOFF) sim $(CONFIG) trimsweep --corner tt --at vdd=1.62,1.8,1.98
	-$(SIGNOFF) sim $(CONFIG) pad_floor gates --corner fast_hot
	-$(SIGNOFF) sim $(CONFIG) clients --corner slow_cold
	-python3 scripts/model_records.py

# Run each block's shortest bench at the crossings of the ranges, and the power-up latch check
crossings: layout
	$(SIGNOFF) sim $(CROSSINGS) startup loop trim trimsweep pad gmr supply latch -j 2

# Measure each finger's drawn diffusion ends and simulate the core with them
diffusion: layout
	$(SIGNOFF) extract signoff/core.toml bias_core
	$(PYTHON_EXE) scripts/diffusion_ends.py build/layout/bias_core.gds build/extracted/bias_core.spice --out build/diffusion/bias_core.spice
	$(SIGNOFF) sim $(DIFFUSION) diffusion --out build/diffusion/record -j 2

# Record the trim sweep with the trim units on the generic and on the plain fixed-width model
resistor: layout
	$(SIGNOFF) sim $(RESISTOR) resistor --corner tt,slow_cold,fast_hot -j 2

# Start the core from forced low states on 30 fixed-seed dies at slow_cold
startstates: layout
	$(SIGNOFF) sim $(CONFIG) lowstart --corner slow_cold --samples 30 -j 2

# Trim 30 fixed-seed dies on out[0] at each corner and print the worst of the eight outputs
outputs: layout
	$(SIGNOFF) sim $(CONFIG) top --corner tt,slow_cold,fast_hot --samples 30 -j 2

# Record the PTAT core's untrimmed output and OTA offset on 30 fixed-seed dies at each corner
ptatspread: layout
	$(SIGNOFF) sim $(PTAT) ptat_spread --corner tt,slow_cold,fast_hot -j 2

# Record the PTAT trim law and proportionality under both definitions of the resistor unit
ptatresistor: layout
	$(SIGNOFF) sim $(PTAT) ptat_resistor --corner tt,slow_cold,fast_hot -j 2

# Record the PTAT kick current in regulation at fast_hot
ptatkick: layout
	$(SIGNOFF) sim $(CONFIG) ptat_startup --corner fast_hot

# Record the PTAT code range and proportionality of 30 fixed-seed dies at tt
ptatmontecarlo: layout
	$(SIGNOFF) sim $(PTAT) ptat_trimsweep ptat_prop --corner tt -j 2

# Run the PTAT block's short benches at the crossings of the ranges
ptatcrossings: layout
	$(SIGNOFF) sim $(PTAT_CROSSINGS) ptat_loop ptat_startup -j 2

# Check the decoder and take it through the stock flow
logic: layout
	$(SIGNOFF) sim $(CONFIG) logic flow --corner tt

# Draw the datasheet's plots from the last sign-off run
plots: $(PYTHON)
	$(PYTHON) scripts/datasheet_plots.py

# Draw the core's layout and its plot
layout:
	$(PYTHON_EXE) layout/bias_core.py

clean:
	rm -rf build
