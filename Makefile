# ------------------------------------------------------------------------------
# Makefile  Skova-Shaper build, benches and checks
# ------------------------------------------------------------------------------

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
RECORDS  := signoff/records.toml signoff/crossings.toml
CONFIGS  := $(filter-out %.limits.toml $(RECORDS),$(wildcard signoff/*.toml))
BENCHES  := ac pulse noise eye offset power loop rgc
TYPICAL  := build/typical

.PHONY: all typical fit stimulus generated unit signoff test clean plots
.PHONY: records sweep-photocurrent powerup sweep-iref noise-budget crossings

all: typical

# ------------------------------------------------------------------ main job

typical: fit
	@mkdir -p $(TYPICAL)
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim signoff/frontend.toml $$bench --corner tt \
	        --out $(TYPICAL)/$$bench > $(TYPICAL)/$$bench.log 2>&1 \
	        || { cat $(TYPICAL)/$$bench.log; exit 1; }; \
	done
	$(TCLSH) tcl/results.tcl $(addprefix $(TYPICAL)/,$(BENCHES))

# ------------------------------------------------------------------ generated files

fit:
	$(TCLSH) tcl/polefit.tcl

stimulus:
	$(TCLSH) tcl/gen_stimulus.tcl

# Regenerates every generated file into build/ and compares it with the
# committed copy.
generated:
	@rm -rf build/generated && mkdir -p build/generated/fit build/generated/stimulus
	$(TCLSH) tcl/polefit.tcl -out build/generated/fit > build/generated/fit.log
	$(TCLSH) tcl/gen_stimulus.tcl build/generated/stimulus > build/generated/stimulus.log
	diff fit/poles.txt build/generated/fit/poles.txt
	diff fit/report.txt build/generated/fit/report.txt
	diff -r benches/stimulus build/generated/stimulus
	@echo "generated files match their generators"

# ------------------------------------------------------------------ checks

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: generated unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------ figures

# Draws the datasheet figures from the typical-corner runs of `make typical`.
plots:
	@mkdir -p build/plots
	$(TCLSH) tcl/plot_data.tcl $(TYPICAL)/pulse/spec/pulse/tt $(TYPICAL)/eye/spec/eye/tt build/plots
	gnuplot doc/plots.gp

# ------------------------------------------------------------------ records

# Long runs outside CI. Each writes its table to build/rec/NAME/table.txt and
# runs at most two simulations at a time, except the crossing sign-off, which
# takes every core it is given and must run alone.

records: sweep-photocurrent powerup sweep-iref noise-budget

sweep-photocurrent:
	$(TCLSH) tcl/records/sweep_photocurrent.tcl

powerup:
	$(TCLSH) tcl/records/powerup.tcl

sweep-iref:
	$(TCLSH) tcl/records/sweep_iref.tcl

noise-budget:
	$(TCLSH) tcl/records/noise_budget.tcl

crossings:
	$(SIGNOFF) run signoff/crossings.toml
	$(TCLSH) tcl/records/crossings.tcl
