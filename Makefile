# JULEQ build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := qarray capbank coupler gm_in gm_out bias power_down prescaler
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/tank_core.spice
CORNER ?= tt

.PHONY: all setup netlist test typical signoff fixture bench plots codemap blocker-curve drift crossings quiet-window channel-blocker clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, which stand-alone runs need
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# the drawn core's schematic: both leaves under the hand-written level above them
build/netlist/tank_core.spice: build/netlist/qarray.spice build/netlist/capbank.spice spice/tank_core.spice
	cat $^ > $@

# python packages and the tools of the machine image
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice xschem openvaf iverilog; do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

# the whole filter at one corner: trim, passband and the two-tone function check
typical: setup netlist extract
	$(PYTHON) -m juleq.bench passband --corner $(CORNER)
	$(PYTHON) -m juleq.bench function --corner $(CORNER)

# the bench fixture as a whole deck with an AC sweep, to run by hand in ngspice
FCODE ?= 26
QCODE ?= 21

fixture: netlist extract
	$(PYTHON) -m juleq.circuit --corner $(CORNER) --fcode $(FCODE) --qcode $(QCODE)

bench: netlist extract model
	$(PYTHON) -m juleq.bench $(BENCH) --corner $(CORNER)

MATPLOTLIB := $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

# the datasheet's pictures in doc/, committed with their generators
plots: setup netlist extract codemap blocker-curve layout-plot
	$(MATPLOTLIB)
	$(PYTHON) -m juleq.plots --corner $(CORNER)

# the model's centre, bandwidth and stability over every code pair, and doc/codemap.png
codemap: setup netlist extract model
	$(MATPLOTLIB)
	$(PYTHON) -m juleq.codemap --corner $(CORNER)

# the model's blocker margin against offset beside the transistors' own at 100 MHz, and doc/blocker_curve.png
blocker-curve: setup netlist extract model
	$(MATPLOTLIB)
	$(PYTHON) -m juleq.blocker_curve --corner $(CORNER)

# the drawn tank core, from the kit's Magic device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot extract

layout: build/gds/tank_core.gds

build/gds/tank_core.gds: layout/tank_core.tcl
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< build/layout $@

# the netlist that every bench simulates, with the fingers of each device merged
extract: build/pex/tank_core.spice

build/pex/tank_core.spice: build/gds/tank_core.gds layout/extract.tcl
	@mkdir -p build/pex/work
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl build/pex/work $< $@

# doc/tank_core_layout.png, committed with its generator
layout-plot: build/gds/tank_core.gds
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=doc/tank_core_layout.png

signoff: netlist extract model
	signoff run signoff/tank_core.toml; signoff run signoff/juleq.toml

# codes of a 27 C trim held from -20 to 85 C against track at each step, build/drift_CORNER.csv and doc/drift.png
JOBS ?= 2

drift: setup netlist extract model
	$(MATPLOTLIB)
	JOBS=$(JOBS) $(PYTHON) -m juleq.drift --corner $(CORNER)

# block decks, filter benches and the model bench at the corner crossings, outside CI, two runs at a time
# (CROSSING_FLAGS=--schematic keeps the schematic of the core)
CROSSING_BENCHES := tank_core coupler gm_in gm_out bias power_down tune passband edges dr blocker model master ip prescaler prescaler_level tuned tuned_blocker
CROSSING_FLAGS ?=

crossings: netlist extract
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) $(CROSSING_FLAGS) -j 2 --out build/crossings; \
		status=$$?; $(PYTHON) crossings/table.py build/crossings \
		"$(if $(findstring --schematic,$(CROSSING_FLAGS)),schematic,extracted core)" || status=1; exit $$status

clean:
	rm -rf build

# the behavioural model, as OSDI libraries for ngspice
MODEL_MODULES := tank qarray coupler gm_in gm_out bias master

.PHONY: model model-cards

model: $(MODEL_MODULES:%=build/model/%.osdi)

# model/typical.spice, committed with this generator
model-cards: netlist extract
	$(PYTHON) -m juleq.model --corner tt --out model/typical.spice

build/model/%.osdi: model/%.va
	@command -v openvaf >/dev/null || { echo "openvaf is not installed"; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@

# tests/cases/tuner_tables.svh, the tuner bench's master at each corner, committed with this generator
.PHONY: tuner-tables

tuner-tables: netlist extract
	$(PYTHON) -m juleq.tuner_tables

# the tuner through the kit's stock OpenROAD flow, then its slack at both corners, routing and DRC counts
FLOW_CORES ?= 1
FLOW_RUN := build/flow/run
FLOW_GDS := $(FLOW_RUN)/results/ihp-sg13g2/tuner/base/6_final.gds

.PHONY: flow flow-plot

flow:
	$(PYTHON) -m juleq.flow --cores $(FLOW_CORES) --work $(FLOW_RUN)

# doc/tuner_layout.png, committed with its generator, Metal1 to TopMetal2 alone
flow-plot:
	@test -f $(FLOW_GDS) || $(MAKE) flow
	klayout -zz -r layout/snapshot.py -rd gds=$(FLOW_GDS) -rd png=doc/tuner_layout.png -rd layers=8,10,30,50,67,126,134 -rd size=640

# blocker margin at the tuner's codes for every channel 0.5 MHz apart, at the four corners, outside CI
# (JULEQ_JOBS runs inside each bench, JOBS benches at a time)
CHANNEL_BENCHES ?= channel_blocker_lower channel_blocker_upper
JULEQ_JOBS ?= 4

.PHONY: channel-blocker

channel-blocker: netlist extract model
	JULEQ_JOBS=$(JULEQ_JOBS) signoff sim long/channels.toml $(CHANNEL_BENCHES) -j $(JOBS) --out build/channels

# the master one code below threshold with its own noise over a full count window, at the four corners, outside CI
quiet-window: netlist extract
	signoff sim long/quiet.toml quiet -j 4 --out build/quiet
