# Ovaleye build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pad_esd rx_term ctle slicer thr_dac therm2gray demux4 clkbuf clkdiv4
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists lane test pytest signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf. xschem finds the project's own symbols only when started in xschem/,
# and some runs exit 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# Python packages of the model and benches
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Typical lane
lane: setup netlists
	signoff sim signoff/ovaleye.toml lane --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: setup netlists pytest signoff

clean:
	rm -rf build
