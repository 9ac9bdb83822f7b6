CELLS := mixer_bias mixer_trim_dac mixer_gm mixer_quad mixer_load mixer_lo_buffer mixer_if_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/mixer_*.tcl))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all deps netlists layout rules wiring plot plots test sim pinsweep signoff check crossings iip2-mismatch codesweep-corners clean

all: netlists layout

# Python packages of the tone measurement, the trim procedure, the tests and the plots
deps:
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest klayout matplotlib

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# Own measurement of LU.b and the wide-line spacing rules on every drawn cell
rules: deps layout
	python3 layout/rules.py --strict $(LAYOUTS)

# Extracted capacitance on the Gm drains, which the quad joins by abutment
wiring: netlists layout
	signoff extract signoff/mixer_gm.toml mixer_gm
	signoff extract signoff/mixer_quad.toml mixer_quad
	python3 layout/netcap.py GM_P,GM_N build/extracted/mixer_gm.spice build/extracted/mixer_quad.spice

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/draw.sh
	sh layout/draw.sh $*

build/xschem/%.spice: xschem/%.sch
	sh xschem/netlist.sh $* build/xschem

test: deps
	python3 -m pytest -q tests

# Whole mixer at the typical corner, figures printed
sim: deps netlists layout
	signoff sim signoff/mixer.toml twotone --corner tt

# Output levels against input power at the part's code, at tt and at ss_cold, for the datasheet's
# plot of IIP3 against level
pinsweep: deps netlists layout
	signoff sim signoff/mixer.toml pinsweep --corner tt,ss_cold

# Every configuration, each in its own folder, then their reports in order. The drawn leaves run
# first, two cores each. The mixer and the crossings then run side by side, and every ngspice run
# of their benches takes one of the slot files in build/slots (one a core), so no more runs than
# cores share the machine.
CORES := $(shell nproc)
LEAF_CONFIGS := $(filter-out signoff/mixer.toml signoff/crossings.toml,$(CONFIGS))

signoff: deps netlists layout
	@mkdir -p build/logs build/slots && rm -f build/logs/*.status build/logs/*.log build/slots/slot*
	@for index in $$(seq 1 $(CORES)); do touch build/slots/slot$$index; done
	@for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run -j 2 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@for config in signoff/mixer.toml signoff/crossings.toml; do \
	  name=$$(basename $$config .toml); \
	  ( OSSICLE_SLOTS=$(CURDIR)/build/slots signoff run -j $(CORES) $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status ) & \
	done; wait
	@failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; failed=1; }; \
	done; exit $$failed

check: test rules wiring signoff

# Leaf benches and the whole mixer at the corners and where the ranges cross, once before the
# corners count as closed; the output is recorded in the design notes
crossings: deps netlists layout
	@for bench in bias bias_leaf dac lo_swing if_buffer headroom twotone; do \
	  signoff sim signoff/crossings.toml $$bench --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_low,ff_cold || exit 1; done

# Picture of the drawn core for the design notes, committed with this generator
plot: deps layout
	python3 layout/plot.py build/gds doc/core_layout.png

# Datasheet plots from the logs of the last runs in build
plots: deps
	python3 doc/plots.py build doc

# Two-tone IIP2 of the extracted core and the model's IIP2 on each of 10 fixed-seed mismatch
# samples at tt, two samples at a time
iip2-mismatch: deps netlists layout
	signoff sim signoff/mixer.toml iip2 --corner tt --samples 10 -j 2 --out build/signoff/iip2.mismatch

# Every code and the procedure at the two extreme corners, extracted core, code from the tester
# condition. signoff sim exits 1 on the cancellation row, which is out of reach, so a finished run
# is told by the bench's own last figure.
codesweep-corners: deps netlists layout
	@for corner in ss_cold ff_hot; do \
	  signoff sim signoff/mixer.toml codesweep --corner $$corner -j 2 --out build/signoff/codesweep.$$corner; \
	  grep -q '^code_loss_db = ' build/signoff/codesweep.$$corner/spec/codesweep/$$corner/command.log || \
	    { echo "codesweep at $$corner did not finish"; exit 1; }; \
	done

clean:
	rm -rf build
