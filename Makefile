# mustick: cells, views and sign-off
PYTHON ?= python3
CELLS := mustick_pn_inv_1 mustick_cm_inv_1 mustick_cm_nand2_1 mustick_cm_nor2_1
CM_CELLS := $(filter mustick_cm_%,$(CELLS))
KIT_INV := sky130_fd_sc_hd__inv_1
CORNERS := tt_025C_0v40 ss_n40C_0v40
JOBS ?= $(shell nproc)
VENV := .venv/bin/python
HDL21 := .venv-hdl21/bin/python

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/mustick__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := $(wildcard mustick/characterise/*.py) mustick/spice.py mustick/cell.py

.PHONY: all venvs views extract characterise test pytest skew settle ring signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venvs $(SPICE) $(GDS) $(LEF) extract characterise $(LIBS) $(VERILOG)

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

# the kit's inverter, for the ring comparison
build/extracted/$(KIT_INV).spice: signoff/mustick.toml
	signoff extract signoff/mustick.toml $(KIT_INV)

# tables of every cell at every corner of the specification, from the extracted netlists
characterise: build/char/stamp

build/char/stamp: $(EXTRACTED) $(LEF) $(CELLS:%=cells/%/cell.toml) $(CHARACTERISER) signoff/mustick.limits.toml .venv/stamp
	$(VENV) -m mustick.characterise --jobs $(JOBS) --out build/char $(CELLS)
	touch $@

build/lib/mustick__%.lib: build/char/stamp mustick/liberty.py mustick/cell.py
	@mkdir -p $(@D)
	$(VENV) -m mustick.liberty $* $@ $(CELLS:%=build/char/$*/%.json)

build/verilog/%.v: $(LIBS) cells/%/cell.toml mustick/verilog.py mustick/liberty.py mustick/cell.py
	@mkdir -p $(@D)
	$(VENV) -m mustick.verilog $* $@ $(LIBS)

# committed copies of the generated views; signoff's rebuilt check compares them
views: $(SPICE) $(LEF) $(LIBS) $(VERILOG)
	mkdir -p views/spice views/lef views/lib views/verilog
	cp $(SPICE) views/spice/
	cp $(LEF) views/lef/
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/

test: all pytest skew settle ring signoff
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

pytest: .venv/stamp .venv-hdl21/stamp build/extracted/$(KIT_INV).spice
	$(VENV) -m pytest -q

# fails if a skew corner of the combined models ever has the other sense
skew: .venv/stamp
	$(VENV) -m mustick.skew --jobs $(JOBS) --out build/skew

# fails if a cm cell's output does not settle within 10% of a rail at sf or fs
settle: .venv/stamp $(CM_CELLS:%=build/extracted/%.spice) $(CM_CELLS:%=cells/%/cell.toml)
	$(VENV) -m mustick.settle --jobs $(JOBS) --out build/settle $(CM_CELLS)

# cm_inv_1 against the kit's inv_1 in the same 11-stage ring at tt, 25 C, 0.40 V
ring: .venv/stamp build/extracted/mustick_cm_inv_1.spice build/extracted/$(KIT_INV).spice
	$(VENV) -m mustick.ring --out build/ring --process tt --temp 25 --vdd 0.40 --stages 11 --wire 1f --jobs 1 \
		--reference $(KIT_INV) mustick_cm_inv_1 $(KIT_INV)

signoff: $(SPICE) $(GDS) $(LEF) $(LIBS) $(VERILOG)
	signoff run signoff/mustick.toml

clean:
	rm -rf build
