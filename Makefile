CELLS := mixer_bias mixer_trim_dac mixer_gm mixer_quad mixer_load mixer_lo_buffer mixer_if_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test sim signoff check crossings clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	sh xschem/netlist.sh $* build/xschem

test:
	python3 -m pytest -q tests

# Whole mixer at the typical corner, figures printed
sim: netlists
	signoff sim signoff/mixer.toml twotone --corner tt

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# Leaf benches and the whole mixer where the ranges cross: slow and hot, fast and hot at low supply
crossings: netlists
	@for bench in bias dac lo_swing if_buffer twotone; do \
	  signoff sim signoff/mixer.toml $$bench --corner tt,ss_cold,ff_hot; \
	  signoff sim signoff/mixer.toml $$bench --corner ss_cold --at temp=85; \
	  signoff sim signoff/mixer.toml $$bench --corner ff_hot --at vdd=1.08; done
	signoff sim signoff/mixer.toml crossing --corner ss_cold

clean:
	rm -rf build
