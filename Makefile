# JULEQ build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := qarray capbank coupler gm_in gm_out bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/tank_core.spice
CORNER ?= tt

.PHONY: all setup netlist test typical signoff bench plots clean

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
	@for tool in ngspice xschem; do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

# the whole filter at one corner: trim, passband and the two-tone function check
typical: setup netlist
	$(PYTHON) -m juleq.bench passband --corner $(CORNER)
	$(PYTHON) -m juleq.bench function --corner $(CORNER)

bench: netlist
	$(PYTHON) -m juleq.bench $(BENCH) --corner $(CORNER)

# doc/passband.png and doc/tuning.png, committed with this generator
plots: setup netlist
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m juleq.plots --corner $(CORNER)

signoff: netlist
	signoff run signoff/juleq.toml

clean:
	rm -rf build
