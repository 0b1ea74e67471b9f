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
layout: build/layout/ctle.gds build/layout/ctle_merged.spice

build/layout/ctle.gds: layout/ctle.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctle.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ && ! grep -q "^Error" build/layout/magic.log || { tail -20 build/layout/magic.log; echo "Magic stopped before writing $@"; rm -f $@; exit 1; }
	@grep 'magic drc' build/layout/magic.log || true
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# The CTLE as the benches of signoff/ovaleye.toml simulate it: Magic's extraction of the flattened
# layout, capacitance only and every coupling kept, with the parallel fingers of each device merged
# into one instance of m fingers. Each net keeps the junction area and perimeter that the fingers
# give it, shorted dummies are dropped, the tail nets get the schematic's names and metal that only
# couples gets a DC path, as in signoff's own extraction.
build/layout/ctle_merged.spice: build/layout/ctle.gds layout/merge_fingers.awk
	@mkdir -p build/layout/merged
	printf '%s\n' 'crashbackups stop' 'drc off' 'gds read ../ctle.gds' 'load ctle' 'flatten ctle_flat' \
		'load ctle_flat' 'extract do local' 'extract no resistance' 'extract do aliases' 'extract all' \
		'ext2spice lvs' 'ext2spice hierarchy off' 'ext2spice cthresh 0' 'ext2spice merge none' \
		'ext2spice -o ctle_flat.spice' 'puts "extraction finished"' 'quit -noprompt' > build/layout/merged/extract.tcl
	cd build/layout/merged && rm -f ctle_flat.spice && magic -dnull -noconsole -rcfile $(MAGICRC) extract.tcl \
		< /dev/null > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@grep -q '^extraction finished' build/layout/merged/extract.log && test -s build/layout/merged/ctle_flat.spice || \
		{ tail -20 build/layout/merged/extract.log; echo "Magic wrote no extraction of the CTLE"; exit 1; }
	sort -k 2 build/layout/merged/ctle_flat.spice | awk -f layout/merge_fingers.awk > $@.new
	@test $$(grep -c '^XM' $@.new) -ge 7 && grep -q '^Cw' $@.new || { echo "no merged devices in $@.new"; exit 1; }
	mv $@.new $@


# Peaking, offset at balance and cal residual of the drawn CTLE with every net's wiring at its
# maximum resistance, beside the capacitance-only extraction, outside CI
.PHONY: via-resistance
via-resistance: setup netlists layout
	$(PYTHON) benches/via_resistance.py

# Clock buffer power, phase clock pin loads and stretch at the three corners, outside CI
.PHONY: clock-load
clock-load: setup netlists
	$(PYTHON) benches/clock_load.py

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

# Typical lane with both bench clock edges moved, outside CI. Each shift is a whole lane run,
# so the runs go two at a time through the per-shift targets.
MARGIN_SHIFTS := -60 -30 0 30 60
MARGIN_RUNS := $(patsubst %,build/margin-scan/%/done,$(MARGIN_SHIFTS))

.PHONY: margin-scan margin-plot

margin-scan: setup netlists layout
	rm -rf build/margin-scan
	$(MAKE) -j2 $(MARGIN_RUNS)
	$(MAKE) margin-plot

margin-plot:
	$(PYTHON) benches/margin_scan.py $(patsubst %,build/margin-scan/%,$(MARGIN_SHIFTS)) --png doc/margin_scan.png

# signoff sim exits 1 when a figure misses the specification's limit, which a moved edge can
# do, so a run counts as finished by the bench's own last line instead.
build/margin-scan/%/done:
	@mkdir -p build/margin-scan
	OVALEYE_EDGE_SHIFT_PS=$* signoff sim signoff/ovaleye.toml lane --corner tt --out build/margin-scan/$* \
		> build/margin-scan/$*.txt 2>&1; test $$? -le 1 || { tail -20 build/margin-scan/$*.txt; exit 1; }
	@grep -q '^edge_shift_ps = ' build/margin-scan/$*/spec/lane/tt/command.log || \
		{ tail -20 build/margin-scan/$*.txt; echo "the lane at $* ps did not finish"; exit 1; }
	touch $@

# Model and lane at the other temperature end of each process corner, ss at -40 C and ff at 125 C,
# outside CI, recorded in doc/temperature_ends.md. A missed row is recorded like a met one, so a run
# counts as finished by its CPU lines, which the script prints last, and a crash stops the target.
TEMPERATURE_RUNS := $(foreach bench,model lane,build/temperature-ends/$(bench)-ss_hot-m40/done \
	build/temperature-ends/$(bench)-ff_cold-125/done)

.PHONY: temperature-ends
temperature-ends: setup netlists layout
	rm -rf build/temperature-ends
	$(MAKE) -j4 $(TEMPERATURE_RUNS)
	$(PYTHON) doc/temperature_ends.py build/temperature-ends

build/temperature-ends/%/done:
	@mkdir -p build/temperature-ends
	signoff sim signoff/ovaleye.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
		--at temp=$(subst m,-,$(word 3,$(subst -, ,$*))) --out build/temperature-ends/$* \
		> build/temperature-ends/$*.txt 2>&1; test $$? -le 1 || { tail -20 build/temperature-ends/$*.txt; exit 1; }
	@grep -q '^cpu_' build/temperature-ends/$*/spec/$(word 1,$(subst -, ,$*))/*/command.log || \
		{ tail -20 build/temperature-ends/$*.txt; echo "the run $* did not finish"; exit 1; }
	touch $@

# Lanes at every corner with the transient's step bound at 10 ps and at the lane's own 50 ps, and
# at tt with 5 ps to show that 10 ps has converged, outside CI. Each is a whole lane bench, and
# four run at once.
STEP_RUNS := $(foreach corner,tt ss_hot ff_cold,$(foreach step,10 50,build/lane-step/$(corner)-$(step)/done)) \
	build/lane-step/tt-5/done

.PHONY: lane-step
lane-step: setup netlists layout
	rm -rf build/lane-step
	$(MAKE) -j4 $(STEP_RUNS)

build/lane-step/%/done:
	@mkdir -p build/lane-step
	OVALEYE_LANE_STEP_PS=$(lastword $(subst -, ,$*)) signoff sim -j 4 signoff/ovaleye.toml lane \
		--corner $(firstword $(subst -, ,$*)) --out build/lane-step/$* > build/lane-step/$*.txt 2>&1 || \
		{ tail -20 build/lane-step/$*.txt; exit 1; }
	touch $@

# Front end at both ends of the input common-mode range, at ss_hot and ff_cold and at each
# temperature of their rows, outside CI. signoff sim fails a missed peaking or return loss row,
# and the check after it fails an input pair out of saturation on a settled level of the staircase
# or a tail out of saturation anywhere on it. The pair is judged settled because the staircase's
# 60 ps steps overshoot its drains far more than anything that comes through the channel
# (make received-edges).
VCM_LOW := 0.875
VCM_HIGH := 1.03
COMMON_MODE_RUNS ?= build/input-common-mode

.PHONY: input-common-mode input-common-mode-check
input-common-mode: setup netlists layout
	rm -rf $(COMMON_MODE_RUNS)
	@for corner in ss_hot ff_cold; do \
		echo "ctle and input at $$corner, vcm $(VCM_LOW) and $(VCM_HIGH) V"; \
		signoff sim signoff/ovaleye.toml ctle --corner $$corner --at vcm=$(VCM_LOW),$(VCM_HIGH) --at headroom=1 \
			--out $(COMMON_MODE_RUNS)/ctle-$$corner || exit 1; \
		signoff sim signoff/ovaleye.toml input --corner $$corner --at vcm=$(VCM_LOW),$(VCM_HIGH) \
			--out $(COMMON_MODE_RUNS)/input-$$corner || exit 1; \
	done
	$(MAKE) --no-print-directory input-common-mode-check

# Two corners, two ends and three temperatures give 12 CTLE runs with two judged margins each
input-common-mode-check:
	@grep -H -E '^(peaking_db|pair_margin_settled_v|pair_margin_min_v|tail_margin_min_v|return_loss_db) = ' \
		$(COMMON_MODE_RUNS)/*/spec/*/*/post.log | sed 's|^$(COMMON_MODE_RUNS)/[^/]*/spec/||; s|/post.log:| |'
	@awk '/^(pair_margin_settled_v|tail_margin_min_v) = / { count++; if ($$3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/ || $$3 < 0) { print FILENAME ": " $$0; low++ } } \
		END { if (count != 24) { print count " judged margins, not 24"; exit 1 } \
		if (low) { print low " margins below 0 or unreadable"; exit 1 } print "24 judged margins, none below 0" }' \
		$(COMMON_MODE_RUNS)/ctle-*/spec/ctle/*/post.log

# Input pair and tails on the model bench's front-end run (PRBS7 through the channel, pads and
# termination into the extracted CTLE and its six slicer loads) at both ends of the input
# common-mode range, at ss_hot and ff_cold and at -40, 27 and 125 C, outside CI. The script fails
# a missing or unreadable run and a least margin below 0 anywhere on the waveform.
RECEIVED_RUNS ?= build/received-edges

.PHONY: received-edges
received-edges: setup netlists layout
	rm -rf $(RECEIVED_RUNS)
	$(PYTHON) benches/received_edges.py --low $(VCM_LOW) --high $(VCM_HIGH) --out $(RECEIVED_RUNS) \
		--png doc/received_edges.png

# Model bench at tt on ten fixed-seed draws of the kit's mismatch, outside CI. The planted slicer
# shifts are left out, so each draw's slicers carry the kit's mismatch alone. signoff sim runs the
# plain tt bench beside the draws and exits 1 when a run stops or a figure misses a limit, so the
# summary judges the draws instead and fails on a missing or stopped one after writing its record.
DRAWS_OUT ?= build/per-phase-draws

.PHONY: per-phase-draws
per-phase-draws: setup netlists layout
	@mkdir -p $(DRAWS_OUT)
	OVALEYE_SLICER_SHIFTS=none signoff sim -j 2 signoff/ovaleye.toml model --corner tt --samples 10 \
		--out $(DRAWS_OUT) > $(DRAWS_OUT).txt 2>&1; test $$? -le 1 || { tail -20 $(DRAWS_OUT).txt; exit 1; }
	$(PYTHON) benches/per_phase_draws.py $(DRAWS_OUT) --draws 10 --record $(DRAWS_OUT)/record.md \
		--doc doc/per_phase_thresholds.md

# Training table of the logic bench, written by the model bench at tt
training-table: setup netlists layout
	signoff sim signoff/ovaleye.toml model --corner tt
	sed "1s/\$$/; copied by make training-table from signoff sim signoff\/ovaleye.toml model --corner tt at commit $$(git rev-parse --short HEAD), CTLE extracted/" \
		build/signoff/ovaleye.sim.model/spec/model/tt/training.txt > tests/cases/training_tt.txt

# Results tables of README.md and doc/datasheet.md from a sign-off run folder, by default this
# tree's own (make results RUN=FOLDER LABEL='the CI run of commit ...')
RUN ?= build/signoff
LABEL ?=

.PHONY: results
results:
	$(PYTHON) doc/results.py $(RUN) $(if $(LABEL),--label "$(LABEL)")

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

# Control logic through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow

flow:
	$(PYTHON) flow/flow.py

signoff: setup netlists layout
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# The DAC range bench's carried figures against the run that signoff has just made. make carried
# checks another run folder (make carried RUN=FOLDER, the folder that holds ovaleye/spec).
test: setup netlists layout rtl pytest signoff
	$(PYTHON) benches/carried.py build/signoff/ovaleye

.PHONY: carried
carried:
	$(PYTHON) benches/carried.py $(RUN)/ovaleye

clean:
	rm -rf build
