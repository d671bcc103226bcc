# ------------------------------------------------------------------------------
# Makefile  Skova-Shaper build, benches and checks
# ------------------------------------------------------------------------------

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
RECORDS  := signoff/records.toml
CONFIGS  := $(filter-out %.limits.toml $(RECORDS),$(wildcard signoff/*.toml))
BENCHES  := ac pulse noise eye offset power loop rgc pdref supply trim_bank
TYPICAL  := build/typical
SAMPLES  ?= 200

# Simulations at a time for the main job and the records; the Monte Carlo
# record takes twice this.
JOBS     ?= 4
export JOBS

.PHONY: all setup typical fit stimulus generated unit signoff test clean plots gds tables
.PHONY: records operating-points sweep-photocurrent powerup sweep-iref noise-budget crossings
.PHONY: sweep-pulse monte-carlo model-long conditions overload trim-search calibrated-crossings
.PHONY: logic logic-figures logic-compile logic-search flow

all: typical

# Installs the distribution packages; the EDA tools and the kit come with the
# machine.
setup:
	bash tools/setup.sh

# ------------------------------------------------------------------ main job

# Minutes of one core at tt for each bench, printed as the expected time.
minutes.ac     := 0.5
minutes.pulse  := 2
minutes.noise  := 0.1
minutes.eye    := 7.5
minutes.offset := 1.5
minutes.power  := 0.1
minutes.loop   := 0.3
minutes.rgc    := 0.2
minutes.pdref  := 0.4
minutes.supply := 0.3
minutes.trim_bank := 1

typical: fit gds
	@mkdir -p $(TYPICAL)
	@for bench in $(BENCHES); do \
	    case $$bench in \
	        ac) m=$(minutes.ac);; pulse) m=$(minutes.pulse);; noise) m=$(minutes.noise);; \
	        eye) m=$(minutes.eye);; offset) m=$(minutes.offset);; power) m=$(minutes.power);; \
	        loop) m=$(minutes.loop);; rgc) m=$(minutes.rgc);; pdref) m=$(minutes.pdref);; \
	        supply) m=$(minutes.supply);; trim_bank) m=$(minutes.trim_bank);; \
	    esac; \
	    echo "== bench $$bench at tt, about $$m min of one core"; \
	    $(SIGNOFF) sim signoff/frontend.toml $$bench --corner tt -j $(JOBS) \
	        --out $(TYPICAL)/$$bench > $(TYPICAL)/$$bench.log 2>&1 \
	        || { cat $(TYPICAL)/$$bench.log; exit 1; }; \
	done
	$(TCLSH) tcl/datasheet/results.tcl $(addprefix $(TYPICAL)/,$(BENCHES))

# ------------------------------------------------------------------ generated files

fit:
	$(TCLSH) tcl/fit/polefit.tcl

stimulus:
	$(TCLSH) tcl/stimulus/gen_stimulus.tcl

# Regenerates every generated file into build/ and compares it with the
# committed copy.
generated:
	@rm -rf build/generated && mkdir -p build/generated/fit build/generated/stimulus
	$(TCLSH) tcl/fit/polefit.tcl -out build/generated/fit > build/generated/fit.log
	$(TCLSH) tcl/stimulus/gen_stimulus.tcl build/generated/stimulus > build/generated/stimulus.log
	diff fit/poles.txt build/generated/fit/poles.txt
	diff fit/report.txt build/generated/fit/report.txt
	diff -r benches/stimulus build/generated/stimulus
	@echo "generated files match their generators"

# ------------------------------------------------------------------ layout

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN      := rgc_pair shaper1

gds: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# Magic leaves the resistor marks out, so every GDS goes through marks.py.
build/gds/%.gds: layout/%.tcl layout/marks.py
	@mkdir -p build/gds && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/gds/$*.log 2>&1 \
	    || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/marks.py $@

# ------------------------------------------------------------------ calibration logic

IVERILOG  ?= iverilog
VVP       ?= vvp
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_RTL := rtl/taucal.sv rtl/taucal_top.sv $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v
LOGIC_DIR ?= build/logic
PERIODS   ?= tests/cases/taucal_periods.txt

# The kit's cell models draw 'sorry' notes on their specify blocks from
# Icarus, so compiler output goes to a log that is shown only on failure.
define compile_bench
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -s $(1) -o $(LOGIC_DIR)/$(1).vvp $(LOGIC_RTL) $(2) \
	    > $(LOGIC_DIR)/$(1).compile.log 2>&1 || { cat $(LOGIC_DIR)/$(1).compile.log; exit 1; }
endef

# Self-checking bench and reset test; both run, and either one's failure fails
logic: logic-compile
	@status=0; \
	$(VVP) -n $(LOGIC_DIR)/taucal_tb.vvp || status=1; \
	$(VVP) -n $(LOGIC_DIR)/taucal_reset_tb.vvp || status=1; \
	exit $$status

# The same for signoff, which judges the printed counts. With +figures a bench
# that counted failures ends without an error, so that its count is read; a
# bench that printed no count fails.
logic-figures: logic-compile
	@for bench in taucal_tb:failures taucal_reset_tb:unknown_outputs; do \
	    name=$${bench%%:*}; figure=$${bench#*:}; \
	    $(VVP) -n $(LOGIC_DIR)/$$name.vvp +figures > $(LOGIC_DIR)/$$name.log 2>&1; \
	    cat $(LOGIC_DIR)/$$name.log; \
	    grep -Eq "^$$figure = [0-9]+$$" $(LOGIC_DIR)/$$name.log \
	        || { echo "$$name printed no $$figure"; exit 1; }; \
	done

logic-compile:
	$(call compile_bench,taucal_tb,model/taucal_osc.sv tb/taucal_tb.sv)
	$(call compile_bench,taucal_reset_tb,tb/taucal_reset_tb.sv)

# One calibration on the periods of PERIODS (lines "code period_ns")
logic-search:
	$(call compile_bench,taucal_search_tb,tb/taucal_search_tb.sv)
	$(VVP) -n $(LOGIC_DIR)/taucal_search_tb.vvp +periods=$(PERIODS)

# The logic with its clock gate through the stock OpenROAD flow, in build/flow
flow:
	bash flow/taucal_flow.sh

# ------------------------------------------------------------------ checks

unit:
	$(TCLSH) tests/all.tcl

signoff: gds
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

# Draws the datasheet figures from the typical-corner runs of `make typical`,
# and the pictures of the drawn cells.
plots: gds
	$(PYTHON_EXE) layout/picture.py build/gds/rgc_pair.gds doc/rgc_pair_layout.png 900 900
	$(PYTHON_EXE) layout/picture.py build/gds/shaper1.gds doc/shaper1_layout.png 420 1750
	@mkdir -p build/plots
	$(TCLSH) tcl/datasheet/plot_data.tcl $(TYPICAL) build/plots
	gnuplot doc/plots.gp

# Characteristics tables of the datasheet from the sign-off runs in
# build/signoff; RUN names those runs in the generated file.
RUN ?= commit $(shell git rev-parse --short HEAD 2>/dev/null)

tables:
	$(TCLSH) tcl/datasheet/datasheet_tables.tcl -label "$(RUN)" -out doc/characteristics.rst -readme README.md build/signoff
	$(TCLSH) tcl/datasheet/datasheet_model.tcl -label "$(RUN)" -signoff build/signoff/frontend \
	    -record build/rec/model_long -out doc/model_tables.rst

# ------------------------------------------------------------------ records

# Long runs outside CI. Each writes its table to build/rec/NAME/table.txt and
# runs at most two simulations at a time, the Monte Carlo four. The crossing
# configuration is also part of `make signoff`; its target here prints the
# table of its figures.

records: operating-points sweep-photocurrent powerup sweep-iref noise-budget sweep-pulse monte-carlo model-long \
         conditions overload trim-search calibrated-crossings

operating-points:
	$(TCLSH) tcl/records/operating_points.tcl

sweep-photocurrent:
	$(TCLSH) tcl/records/sweep_photocurrent.tcl

powerup:
	$(TCLSH) tcl/records/powerup.tcl

sweep-iref:
	$(TCLSH) tcl/records/sweep_iref.tcl

noise-budget:
	$(TCLSH) tcl/records/noise_budget.tcl

sweep-pulse: gds
	$(TCLSH) tcl/records/sweep_pulse.tcl

monte-carlo: gds
	$(TCLSH) tcl/records/monte_carlo.tcl $(SAMPLES)

# every trim code at the four locked corners, with
# the logic's choice, and calibration at one end with operation at the other
trim-search: gds
	$(TCLSH) tcl/records/trim_search.tcl

calibrated-crossings: gds
	$(TCLSH) tcl/records/calibrated_crossings.tcl

conditions:
	$(TCLSH) tcl/records/conditions.tcl

overload:
	$(TCLSH) tcl/records/overload.tcl

crossings:
	$(SIGNOFF) run signoff/crossings.toml
	$(TCLSH) tcl/records/crossings.tcl

# PRBS15 and the timing penalty curve on the model at the four corners, then
# the curve's figure
model-long:
	$(TCLSH) tcl/records/model_long.tcl
	gnuplot doc/penalty.gp
