PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

BENCH ?= ramp10
CORNER ?= tt
CONFIG ?= signoff/sacra.toml

.PHONY: all build netlists kit lean views layout symbols model test sim signoff long plots clean enroll powerup

all: build

build: netlists views gates kit lean layout model

include scripts/logic.mk

# LEAF CELLS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# LEAN DEVICE COPIES
# The kit's FET subcircuits with only the size bins in use, from the model file that the sign-off's
# header names at every corner, appended to each leaf netlist under its own prefix in build/lean.
KIT_FET_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
LEAN_NETLISTS := $(NETLISTS)

# The kit cells' copies sit beside the leaf cells' because the sign-off also reads a kit cell's
# file under the library's schematic pattern, where it looks for supply sources.
lean: build/lean/.done build/lean/.kit_done build/lean/sacra_regulator_extracted.spice

build/lean/.done: $(LEAN_NETLISTS) scripts/lean_devices.py
	python3 scripts/lean_devices.py --models $(KIT_FET_MODELS) --out $(@D) $(LEAN_NETLISTS)
	@touch $@

build/lean/.kit_done: build/kit/cells.spice scripts/lean_devices.py
	python3 scripts/lean_devices.py --models $(KIT_FET_MODELS) --out $(@D) $$(ls build/kit/sky130_fd_sc_hd__*.spice | grep -v '\.ext\.spice$$')
	@touch $@

# The drawn regulator core as the sign-off extracts it from the layout, with the fingers and mirror
# units that share their nodes merged into one instance each (411 transistors become 31) and lean
# device copies: the whole-macro benches simulate this netlist (simulation-cost note).
build/extracted/sacra_regulator.spice: build/layout/sacra_regulator.gds signoff/sacra_regulator.toml
	signoff extract signoff/sacra_regulator.toml sacra_regulator

build/lean/sacra_regulator_extracted.spice: build/extracted/sacra_regulator.spice scripts/lean_devices.py
	python3 scripts/lean_devices.py --models $(KIT_FET_MODELS) --out $(@D) --extracted $<

# Symbols are written by xschem's own make_sym.awk and then committed.
symbols:
	for cell in $(CELLS); do awk -f $$(dirname $$(readlink -f $$(command -v xschem)))/../share/xschem/make_sym.awk 150 $(CURDIR)/xschem/$$cell.sch >/dev/null; done

# LAYOUT
# The drawn regulator core, written by Magic as .mag and GDS; neither is committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sacra_regulator.gds

build/layout/sacra_regulator.gds: layout/sacra_regulator.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/magic.log 2>&1
	@grep -q 'LAYOUT WRITTEN' $(@D)/magic.log || { tail $(@D)/magic.log; rm -f $@; exit 1; }

# The picture of the layout in doc/, from KLayout's Python module.
doc/sacra_regulator.png: build/layout/sacra_regulator.gds
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); view.load_layout('$<'); view.max_hier(); view.zoom_fit(); view.save_image('$@', 800, 880)"

# KIT CELLS
# Every kit cell that a deck simulates at transistor level, extracted from the kit's layout so
# that its diffusions have areas and perimeters. The configuration hands them to the decks.
KIT_USERS := spice/sacra_column.sp spice/sacra_macro.sp build/gate/sacra_ctrl.spice

kit: build/kit/cells.spice

build/kit/cells.spice: scripts/kit_cells.py benches/views.toml $(KIT_USERS)
	python3 scripts/kit_cells.py $(@D) $(KIT_USERS)

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

# Benches too long for CI, one corner at a time.
long: build
	signoff sim benches/long.toml $(BENCH) --corner $(CORNER)

# Enrollment on the model at tt for two mismatch draws, then one transistor power-up of each draw at
# TEMP (C).
TEMP ?= -40
enroll: build
	signoff sim benches/long.toml enroll --corner tt --samples 2

powerup: build
	SACRA_TEMP=$(TEMP) signoff sim benches/long.toml powerup_once --corner tt --samples 2

# The datasheet plot, from the ramp runs of the last whole sign-off (needs the plot extra:
# python3 -m pip install -e '.[plot]').
plots:
	python3 scripts/plot_ramps.py build/signoff/sacra/spec --out doc/ramps.png

clean:
	rm -rf build

# CO-SIMULATION VIEWS
# One Icarus process serves a whole deck, so each arrangement of controllers and
# testbench host that a deck needs is its own top.
VIEWS := ctrl_host ctrl_host_readout ctrl_host_remanence ctrl_host_idle ctrl_host_settled ctrl_host_remanence_settled host
.PRECIOUS: build/cosim/%.sv build/cosim/%.inc
SC_HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

views: $(patsubst %,build/cosim/%.vvp,$(VIEWS))

build/cosim/%.sv build/cosim/%.inc: benches/gen_cosim.py
	@mkdir -p $(@D)
	python3 benches/gen_cosim.py $(@D)

build/cosim/%.vvp: build/cosim/%.sv rtl/sacra_ctrl.sv benches/sacra_host.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= $(if $(findstring remanence,$*),-DREMANENCE) $(if $(findstring readout,$*),-DREADOUT) $(if $(findstring idle,$*),-DIDLE) $(if $(findstring settled,$*),-DSETTLED) -s $*_cosim -o $@ \
	  $(SC_HD_VERILOG)/primitives.v $(SC_HD_VERILOG)/sky130_fd_sc_hd.v rtl/sacra_ctrl.sv benches/sacra_host.sv $<

# REAL-NUMBER MODEL
model: build/model/sacra_model.vvp

build/model/sacra_model.vvp: rtl/sacra_model.sv benches/sacra_model_run.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sacra_model_run -o $@ $^
