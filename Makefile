# mustick: cells, views and sign-off
PYTHON ?= python3
CELLS := mustick_pn_inv_1
VENV := .venv/bin/python
HDL21 := .venv-hdl21/bin/python

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all venvs views extract test pytest signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venvs $(SPICE) $(GDS) $(LEF) extract

venvs: .venv/stamp .venv-hdl21/stamp

.venv/stamp: pyproject.toml
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

.venv-hdl21/stamp:
	$(PYTHON) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --no-cache-dir hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# schematics, in the Hdl21 venv only
build/spice/%.spice: cells/%/schematic.py mustick/schematic.py .venv-hdl21/stamp
	@mkdir -p $(@D)
	PYTHONPATH=. $(HDL21) -m mustick.schematic $< $* $@

# layouts and abstracts from the stick diagrams
build/gds/%.gds: cells/$$*/$$*.stick mustick/stick.py mustick/layout.py mustick/rules.py .venv/stamp
	@mkdir -p $(@D)
	$(VENV) -m mustick.layout $< $@

build/lef/%.lef: cells/$$*/$$*.stick mustick/stick.py mustick/layout.py mustick/rules.py mustick/lef.py .venv/stamp
	@mkdir -p $(@D)
	$(VENV) -m mustick.lef $< $@

# netlists with parasitics, from signoff's own extraction
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice build/lef/%.lef signoff/mustick.toml
	signoff extract signoff/mustick.toml $*

# committed copies of the generated views; signoff's rebuilt check compares them
views: $(SPICE) $(LEF)
	mkdir -p views/spice views/lef
	cp $(SPICE) views/spice/
	cp $(LEF) views/lef/

test: all pytest signoff
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

pytest: .venv/stamp .venv-hdl21/stamp
	$(VENV) -m pytest -q

signoff: $(SPICE) $(GDS) $(LEF)
	signoff run signoff/mustick.toml

clean:
	rm -rf build
