# ------------------------------------------------------------------
# Makefile  build, test and sign-off of fskd
# ------------------------------------------------------------------
SHELL   := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/fskd.toml
CORNER  ?= tt

.PHONY: all stim unit signoff test demo powerup sweep clean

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
	$(SIGNOFF) run $(CONFIG)

test:
	@mkdir -p build
	@tclsh tests/run_tests.tcl > build/unit.log 2>&1; echo $$? > build/unit.status; cat build/unit.log
	@$(SIGNOFF) run $(CONFIG); echo $$? > build/signoff.status
	@echo "Pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	@tail -n 1 build/unit.log
	@test "$$(cat build/unit.status)" = 0 && test "$$(cat build/signoff.status)" = 0

# ------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------
demo:
	$(SIGNOFF) sim $(CONFIG) demod --corner tt
	gnuplot -e "wave='build/signoff/fskd.sim.demod/spec/demod/tt/wave.txt'; out='doc/demod_tt.png'" tools/demo.gp
	@echo "plot: doc/demod_tt.png"

powerup:
	$(SIGNOFF) sim $(CONFIG) powerup --corner $(CORNER)

clean:
	rm -rf build spec
