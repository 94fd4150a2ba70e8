# ------------------------------------------------------------------
# Makefile  build, test and sign-off of fskd
# ------------------------------------------------------------------
SHELL   := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/fskd.toml
CORNER  ?= tt
PYTHON_EXE ?= python3

.PHONY: all stim unit signoff test demo powerup crossings mismatch clean FORCE

all: test

# ------------------------------------------------------------------
# Generated bench inputs
# ------------------------------------------------------------------
stim:
	tclsh tools/fskd_stim.tcl tests/cases/stim
	tclsh tests/cases/bitcount/make_records.tcl

# ------------------------------------------------------------------
# Own tests and sign-off
# ------------------------------------------------------------------
unit:
	tclsh tests/run_tests.tcl

signoff:
	$(SIGNOFF) run signoff/fskd_delay.toml
	$(SIGNOFF) run $(CONFIG)

test:
	@mkdir -p build
	@$(MAKE) --no-print-directory layout > build/layout.log 2>&1; echo $$? > build/layout.status; tail -n 3 build/layout.log
	@$(MAKE) --no-print-directory rules > build/rules.log 2>&1; echo $$? > build/rules.status; cat build/rules.log
	@tclsh tests/run_tests.tcl > build/unit.log 2>&1; echo $$? > build/unit.status; cat build/unit.log
	@$(SIGNOFF) run signoff/fskd_delay.toml; echo $$? > build/signoff_delay.status
	@$(SIGNOFF) run $(CONFIG); echo $$? > build/signoff.status
	@echo "Pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	@status=0; for step in layout rules unit signoff_delay signoff; do \
	    test "$$(cat build/$$step.status)" = 0 || { echo "failed: $$step"; status=1; }; done; \
	    tail -n 1 build/unit.log; exit $$status

# ------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------
demo:
	$(SIGNOFF) sim $(CONFIG) demod --corner tt
	gnuplot -e "wave='build/signoff/fskd.sim.demod/spec/demod/tt/wave.txt'; out='doc/demod_tt.png'" tools/demo.gp
	@echo "plot: doc/demod_tt.png"

powerup:
	$(SIGNOFF) sim $(CONFIG) powerup --corner $(CORNER)

# ------------------------------------------------------------------
# Crossings of the ranges and mismatch of the whole circuit
# ------------------------------------------------------------------
# Each run writes its log even when the bench misses or fails, so that
# every result can be recorded.
CROSSINGS  := fskd_crossings.toml
CROSS_RUNS := limiter duty monoflop td tdstep demod

crossings: $(foreach b,$(CROSS_RUNS),$(foreach x,slow_hot fast_low fast_cold ss_bcs ff_wcs,build/crossings/$(b).$(x).log))
	@for log in build/crossings/*.log; do echo "== $$log"; grep -v '^Not a sign-off' $$log; done

FORCE:

# Arguments of each crossing; the passive ones take their own corners.
CROSS_slow_hot  := $(CONFIG) --corner slow --at temp=85
CROSS_fast_low  := $(CONFIG) --corner fast --at vdd=1.08 --at vstep=0.1
CROSS_fast_cold := $(CONFIG) --corner fast --at temp=0
CROSS_ss_bcs    := crossings/$(CROSSINGS) --corner ss_bcs
CROSS_ff_wcs    := crossings/$(CROSSINGS) --corner ff_wcs

# BENCH.CROSSING gives the configuration, the bench, then the crossing's options.
cross_options = $(CROSS_$(patsubst .%,%,$(suffix $(1))))
cross_args    = $(firstword $(cross_options)) $(basename $(1)) $(wordlist 2,99,$(cross_options))

build/crossings/%.log: FORCE
	@mkdir -p $(@D); $(SIGNOFF) sim $(call cross_args,$*) --out build/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

mismatch:
	@mkdir -p build/mismatch
	@for bench in ber5m ber2m5; do for corner in slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 10 --out build/mismatch/$$bench.$$corner \
	        > build/mismatch/$$bench.$$corner.log 2>&1; echo "exit $$?" >> build/mismatch/$$bench.$$corner.log; \
	    tail -n 3 build/mismatch/$$bench.$$corner.log; done; done

# ------------------------------------------------------------------
# Drawn delay element and the own rule measure
# ------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout rules

layout:
	@mkdir -p build/gds
	@rm -f build/gds/fskd_delay.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fskd_delay.tcl > build/gds/fskd_delay.magic.log 2>&1
	@test -s build/gds/fskd_delay.gds || { tail -n 20 build/gds/fskd_delay.magic.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py build/gds/fskd_delay.gds
	klayout -zz -r layout/plot.py -rd gds=build/gds/fskd_delay.gds -rd png=doc/fskd_delay_layout.png

rules:
	$(PYTHON_EXE) tools/rules.py build/gds/fskd_delay.gds

clean:
	rm -rf build spec
