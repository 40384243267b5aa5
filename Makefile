PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sense_channel.toml

.PHONY: setup main test signoff tables layout layout-png crossings datasheet drift logic clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# channel at the typical corner, figures printed
main: setup layout
	$(SIGNOFF) sim $(CONFIG) track --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) gain --corner typical --samples 0 --at vdd=3.3 --at temp=27

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

layout: setup
	$(PYTHON) layout/sense_amp_core.py

layout-png: layout
	klayout -zz -r layout/render.py

# outside CI: blocks at the crossings, Cf +-10%, 300 offset samples
crossings: setup layout
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) crossings/run

# datasheet plots and tables, needs a finished signoff run and make crossings
datasheet: setup
	$(PYTHON) -m pointsense.plots --run build/signoff/sense_channel --offsets build/crossings/offset_schematic --out doc/img
	$(PYTHON) -m pointsense.datasheet --run build/signoff/sense_channel --offsets build/crossings/offset_schematic --datasheet doc/datasheet.md

# outside CI: untrimmed offset drift from -40 to 105 C, 30 samples at typical
DRIFT_RUN = $(SIGNOFF) sim $(CONFIG) offset --corner typical --samples 30 --at vdd=3.3 --at temp=-40,105 -j 4 --out build/drift
drift: setup layout
	rm -rf build/drift
	$(DRIFT_RUN)
	$(PYTHON) -m pointsense.drift build/drift --command "$(DRIFT_RUN)" --datasheet doc/datasheet.md

# gain-select logic: RTL bench, reset test, then the OpenROAD flow
logic:
	$(PYTHON) -m pointsense.logic bench --out build/logic/bench
	$(PYTHON) -m pointsense.logic reset --out build/logic/reset
	$(PYTHON) -m pointsense.flow --out build/logic/flow

tables:
	$(PYTHON) -m pointsense.gmid --out tables

clean:
	rm -rf build
