# Ovaleye build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CELLS := pad_esd rx_term ctle slicer thr_dac therm2gray demux4 clkbuf clkdiv4
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists layout lane lane-exchanged training-table test pytest signoff clean

all: netlists layout

netlists: $(NETLISTS) build/xschem/slicer_load.spice

# The slicer's schematic as a subcircuit, the load of the drawn CTLE in signoff/ctle.toml
build/xschem/slicer_load.spice: build/xschem/slicer.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
	@grep -q '^\.subckt slicer ' $@ && grep -q '^\.ends' $@ || { echo "no slicer subcircuit in $@"; rm -f $@; exit 1; }

# Netlist one leaf. xschem finds the project's own symbols only when started in xschem/,
# and some runs exit 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# The drawn CTLE: Magic's generators place the kit's devices and the script wires them. Magic
# leaves EXTBlock out of its rppd bodies; extblock.py adds it. The log keeps Magic's own rule check.
layout: build/layout/ctle.gds

build/layout/ctle.gds: layout/ctle.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctle.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ && ! grep -q "^Error" build/layout/magic.log || { tail -20 build/layout/magic.log; echo "Magic stopped before writing $@"; rm -f $@; exit 1; }
	@grep 'magic drc' build/layout/magic.log || true
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Picture of the drawn CTLE for the datasheet
doc/ctle_layout.png: build/layout/ctle.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@ 900

# Python packages of the model and benches
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Typical lane
lane: setup netlists layout
	signoff sim signoff/ovaleye.toml lane --corner tt

# Blocks at the crossed corners, outside CI
.PHONY: crossed
crossed: setup netlists layout
	$(PYTHON) benches/crossed.py

# Typical lane with the two phases' trained codes exchanged, a study that is not signed off
lane-exchanged: setup netlists layout
	OVALEYE_LANE_CODES=exchanged signoff sim signoff/ovaleye.toml lane --corner tt --out build/lane-exchanged

# Training table of the logic bench, written by the model bench at tt
training-table: setup netlists layout
	signoff sim signoff/ovaleye.toml model --corner tt
	cp build/signoff/ovaleye.sim.model/spec/model/tt/training.txt tests/cases/training_tt.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

# Control logic: lint, synthesis, and its Icarus benches
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: rtl logic

rtl:
	verilator --lint-only -Wall --top-module ovaleye_ctrl $(RTL)
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p 'read_slang $(RTL); synth -top ovaleye_ctrl; check -assert'

logic: rtl
	$(PYTHON) benches/logic.py

signoff: setup netlists layout
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: setup netlists layout rtl pytest signoff

clean:
	rm -rf build
