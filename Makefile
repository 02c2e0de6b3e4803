# mustick: cells, views and sign-off
PYTHON ?= python3
CELLS := mustick_pn_inv_1 mustick_pn_nand2_1 mustick_pn_nor2_1 mustick_cm_inv_1 mustick_cm_nand2_1 mustick_cm_nor2_1 mustick_cm_inv_4 mustick_cm_inv_16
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

.PHONY: all venvs views extract characterise test pytest logic skew settle ring routed-rings signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: venvs $(SPICE) $(GDS) $(LEF) extract characterise $(LIBS) $(VERILOG) block

venvs: .venv/stamp .venv-hdl21/stamp

.venv/stamp: pyproject.toml
	@echo "make: .venv, the package with gdstk, numpy, matplotlib and pytest (about a minute)"
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

.venv-hdl21/stamp:
	@echo "make: .venv-hdl21, hdl21 and sky130-hdl21 for the schematics (about a minute)"
	$(PYTHON) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --no-cache-dir hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# schematics, in the Hdl21 venv only
build/spice/%.spice: cells/%/schematic.py cells/%/cell.toml mustick/views/schematic.py mustick/cell.py mustick/netlist.py \
		mustick/spice.py .venv-hdl21/stamp
	@mkdir -p $(@D)
	PYTHONPATH=. $(HDL21) -m mustick.views.schematic $< $* $@

# layouts and abstracts from the stick diagrams
build/gds/%.gds: cells/$$*/$$*.stick mustick/draw/stick.py mustick/draw/layout.py mustick/draw/rules.py .venv/stamp
	@mkdir -p $(@D)
	$(VENV) -m mustick.draw.layout $< $@

build/lef/%.lef: cells/$$*/$$*.stick mustick/draw/stick.py mustick/draw/layout.py mustick/draw/rules.py mustick/views/lef.py .venv/stamp
	@mkdir -p $(@D)
	$(VENV) -m mustick.views.lef $< $@

# the test macro: netlist and plan, our own OpenROAD flow, then the GDS from the DEF and every cell's own GDS
BLOCK := build/block
KIT_HD = $(if $(PDK_ROOT),$(PDK_ROOT),$(error PDK_ROOT is not set; it names the folder that holds the sky130A kit))/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LEFS = $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef $(KIT_HD)/lef/sky130_fd_sc_hd.lef
OPENROAD ?= openroad
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: block
block: .venv/stamp $(GDS) $(LEF)
	@start=$$(date +%s); $(MAKE) --no-print-directory $(BLOCK)/mustick_macro.gds && echo "make block: $$(( $$(date +%s) - start )) s"

$(BLOCK)/mustick_macro.v $(BLOCK)/plan.tcl &: mustick/macro/block.py mustick/macro/views.py mustick/cell.py $(LEF) $(CELLS:%=cells/%/cell.toml) .venv/stamp
	$(VENV) -m mustick.macro.views build/lef $(BLOCK) $(CELLS)

# The flow's log stays in build/block/flow.log, and its last lines are shown when it fails.
$(BLOCK)/mustick_macro.odb: flow/macro.tcl flow/steps.tcl $(BLOCK)/mustick_macro.v $(BLOCK)/plan.tcl $(LEF)
	rm -f $@ $(BLOCK)/mustick_macro.def $(BLOCK)/mustick_macro.spef $(BLOCK)/mustick_macro.gds
	BLOCK_DIR=$(BLOCK) OWN_LEFS="$(LEF)" $(OPENROAD) -exit -no_init flow/macro.tcl > $(BLOCK)/flow.log 2>&1 \
		|| { tail -20 $(BLOCK)/flow.log; exit 1; }
	@grep -E '^(die|antenna check)' $(BLOCK)/flow.log

$(BLOCK)/mustick_macro.gds: flow/stream.py $(BLOCK)/mustick_macro.odb $(GDS) $(LEF)
	$(KLAYOUT_PYTHON) flow/stream.py $(BLOCK)/mustick_macro.def $@ --tech $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt \
		$(addprefix --lef ,$(KIT_LEFS) $(LEF)) $(addprefix --gds ,$(GDS) $(KIT_HD)/gds/sky130_fd_sc_hd.gds)

# the macro's Verilog evaluated over every code of sel: out, each ring's enables, each chain's input
logic: $(BLOCK)/mustick_macro.v mustick/macro/logic.py
	$(VENV) -m mustick.macro.logic $(BLOCK)/mustick_macro.v $(CELLS)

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

build/lib/mustick__%.lib: build/char/stamp mustick/views/liberty.py mustick/cell.py
	@mkdir -p $(@D)
	$(VENV) -m mustick.views.liberty $* $@ $(CELLS:%=build/char/$*/%.json)

build/verilog/%.v: $(LIBS) cells/%/cell.toml mustick/views/verilog.py mustick/views/liberty.py mustick/cell.py
	@mkdir -p $(@D)
	$(VENV) -m mustick.views.verilog $* $@ $(LIBS)

# committed copies of the generated views; signoff's rebuilt check compares them
views: $(SPICE) $(LEF) $(LIBS) $(VERILOG)
	mkdir -p views/spice views/lef views/lib views/verilog
	cp $(SPICE) views/spice/
	cp $(LEF) views/lef/
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/

test: all pytest logic skew settle ring routed-rings energy signoff
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

pytest: .venv/stamp .venv-hdl21/stamp build/extracted/$(KIT_INV).spice build/extracted/mustick_pn_nor2_1.spice
	$(VENV) -m pytest -q

# fails if a skew corner of the combined models ever has the other sense
skew: .venv/stamp
	$(VENV) -m mustick.benches.skew --jobs $(JOBS) --out build/skew

# fails if a cm cell's output does not settle within 10% of a rail at sf or fs
settle: .venv/stamp $(CM_CELLS:%=build/extracted/%.spice) $(CM_CELLS:%=cells/%/cell.toml)
	$(VENV) -m mustick.benches.settle --jobs $(JOBS) --out build/settle $(CM_CELLS)

# cm_inv_1 against the kit's inv_1 in the same 11-stage ring at tt, 25 C, 0.40 V
ring: .venv/stamp build/extracted/mustick_cm_inv_1.spice build/extracted/$(KIT_INV).spice
	$(VENV) -m mustick.benches.ring --out build/ring --process tt --temp 25 --vdd 0.40 --stages 11 --wire 1f --jobs 1 \
		--reference $(KIT_INV) mustick_cm_inv_1 $(KIT_INV)

# the ro bench's rings with the stated wire load and with each ring net's capacitance from the routed block
routed-rings: build/ro/report.md

RO_SOURCES := $(wildcard mustick/benches/ro/*.py) mustick/macro/block.py mustick/macro/rings.py mustick/macro/spef.py \
	mustick/views/tables.py mustick/characterise/corners.py mustick/spice.py mustick/cell.py
build/ro/report.md: build/block/mustick_macro.odb $(EXTRACTED) $(LIBS) $(CELLS:%=cells/%/cell.toml) signoff/mustick.limits.toml \
		$(RO_SOURCES) .venv/stamp
	$(VENV) -m mustick.benches.ro --lib-dir build/lib run --out build/ro --spef build/block/mustick_macro.spef --report $@ --jobs $(JOBS) \
		$(filter mustick_pn_%,$(CELLS))

# energy per cycle of two rings by the silicon method against their own supply, at tt and 0.40 V;
# the odb rule writes the SPEF, and the built Liberty gives the window and the hand figure
.PHONY: energy
energy: build/energy/report.md

ENERGY_SOURCES := $(wildcard mustick/benches/energy/*.py) mustick/benches/readout/__init__.py mustick/benches/readout/whole.py \
	mustick/benches/ro/__init__.py mustick/benches/ro/predict.py mustick/macro/block.py mustick/macro/energy.py mustick/macro/rings.py \
	mustick/macro/spef.py mustick/macro/views.py mustick/views/tables.py mustick/views/liberty.py mustick/characterise/corners.py \
	mustick/spice.py mustick/cell.py
build/energy/report.md: build/block/mustick_macro.odb $(EXTRACTED) $(CELLS:%=cells/%/cell.toml) build/lib/mustick__tt_025C_0v40.lib \
		signoff/mustick.limits.toml $(ENERGY_SOURCES) .venv/stamp
	$(VENV) -m mustick.benches.energy --lib-dir build/lib --spef build/block/mustick_macro.spef --out build/energy --report $@ \
		--ring ring_pn_inv --ring ring_cm_inv $(CELLS)

# every ring but the cm_inv_16 one, read out in 30 mismatch samples at tt, ss and ff, 0.40 and 0.50 V,
# -40 and 100 C, the cm_inv_16 ring at -40 C alone, and the cm_inv_4 and cm_inv_16 rings in 150
# samples at ff, 0.40 V, -40 C: a recorded run outside make test (Readout, section Mismatch)
SWEEP := $(VENV) -m mustick.benches.readout.sweep --jobs $(JOBS) --temp -40
.PHONY: readout-sweep
readout-sweep: build/block/mustick_macro.odb $(EXTRACTED) $(CELLS:%=cells/%/cell.toml) .venv/stamp
	$(SWEEP) --temp 100 $(foreach ring,pn_inv pn_nand2 pn_nor2 cm_inv cm_nand2 cm_nor2 cm_inv_4,--ring ring_$(ring)) \
		--out build/sweep/rings --report build/sweep/rings.md $(CELLS)
	$(SWEEP) --ring ring_cm_inv_16 --process tt --process ss --vdd 0.40 --out build/sweep/inv_16 --report build/sweep/inv_16.md $(CELLS)
	$(SWEEP) --ring ring_cm_inv_16 --process ff --vdd 0.50 --out build/sweep/inv_16_ff --report build/sweep/inv_16_ff.md $(CELLS)
	$(SWEEP) --ring ring_cm_inv --ring ring_cm_inv_4 --process ff --vdd 0.40 --samples 600 \
		--out build/sweep/ff_cold --report build/sweep/ff_cold.md $(CELLS)
	$(SWEEP) --ring ring_cm_inv_16 --process ff --vdd 0.40 --samples 300 \
		--out build/sweep/inv_16_ff_cold --report build/sweep/inv_16_ff_cold.md $(CELLS)

signoff: $(SPICE) $(GDS) $(LEF) $(LIBS) $(VERILOG) block
	signoff run signoff/mustick.toml

clean:
	rm -rf build
