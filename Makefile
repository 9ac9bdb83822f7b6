CELLS := mixer_bias mixer_trim_dac mixer_rf_term mixer_gm mixer_quad mixer_load mixer_lo_buffer mixer_if_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/mixer_*.tcl))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MACRO := build/gds/mixer.gds build/lef/mixer.lef

.PHONY: all deps netlists layout rules wiring plot plots test sim pinsweep signoff check crossings dynamic iip2-mismatch codesweep-corners clean

all: netlists layout

# Python packages of the tone measurement, the trim procedure, the tests and the plots
deps:
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest klayout matplotlib

netlists: $(NETLISTS)

layout: $(LAYOUTS) $(MACRO)

# Own measurement of LU.b and the wide-line spacing rules on every drawn cell and the macro
rules: deps layout
	python3 layout/rules.py --strict $(LAYOUTS) build/gds/mixer.gds

# Extracted wiring: the Gm drains of the two leaves that the quad joins, then the macro's own
# wiring on its signal nets over what the leaves carry, against the budgets
wiring: netlists layout
	signoff extract signoff/mixer_gm.toml mixer_gm
	signoff extract signoff/mixer_quad.toml mixer_quad
	signoff extract signoff/mixer_load.toml mixer_load
	signoff extract signoff/mixer_lo_buffer.toml mixer_lo_buffer
	signoff extract signoff/mixer_if_buffer.toml mixer_if_buffer
	signoff extract signoff/mixer_macro.toml mixer
	python3 layout/netcap.py GM_P,GM_N build/extracted/mixer_gm.spice build/extracted/mixer_quad.spice
	python3 layout/wiring.py build/extracted

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/draw.sh
	sh layout/draw.sh $*

# The macro reads its leaves' GDS back unchanged
build/gds/mixer.gds: layout/mixer.tcl layout/common.tcl layout/draw.sh $(LAYOUTS)
	sh layout/draw.sh mixer

# draw.sh writes the LEF abstract in the same run
build/lef/mixer.lef: build/gds/mixer.gds
	@test -s $@ || { echo "no LEF $@ beside its GDS" >&2; exit 1; }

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
# first, two cores each. The mixer, the crossings and the macro then run side by side, and every
# ngspice run of their benches takes one of the slot files in build/slots (one a core), so no more
# runs than cores share the machine.
CORES := $(shell nproc)
WHOLE_CONFIGS := signoff/mixer.toml signoff/crossings.toml signoff/mixer_macro.toml
LEAF_CONFIGS := $(filter-out $(WHOLE_CONFIGS),$(CONFIGS))

signoff: deps netlists layout
	@mkdir -p build/logs build/slots && rm -f build/logs/*.status build/logs/*.log build/slots/slot*
	@for index in $$(seq 1 $(CORES)); do touch build/slots/slot$$index; done
	@for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run -j 2 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@for config in $(WHOLE_CONFIGS); do \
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
# corners count as closed; the output is recorded in the design notes. bias_leaf reads devices by
# their schematic names, so it runs on the schematic.
crossings: deps netlists layout
	@for bench in bias dac lo_swing if_buffer headroom twotone; do \
	  signoff sim signoff/crossings.toml $$bench --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_low,ff_cold || exit 1; done
	signoff sim signoff/crossings.toml bias_leaf --schematic --corner tt,ss_cold,ff_hot,ss_hot,ff_hot_low,ff_cold

# Picture of the macro for the design notes, committed with this generator
plot: deps layout
	python3 layout/plot.py build/gds/mixer.gds doc/macro_layout.png

# Datasheet plots from the logs of the last runs in build
plots: deps
	python3 doc/plots.py build doc

# Stack margins at the troughs of a -20 dBm two-tone and a -10 dBm tone with the LO running, at
# ss_cold and ff_hot_low, for the datasheet and the pending item dynamic; they feed no row
dynamic: deps netlists layout
	OSSICLE_TROUGHS=1 signoff sim signoff/crossings.toml headroom --corner ss_cold,ff_hot_low -j 2 --out build/signoff/dynamic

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
