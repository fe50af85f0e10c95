# ==============================================================================
# Makefile -- Havrix receiver slice
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/havrix.toml

.PHONY: lane logic flow flow-plot test unit signoff pending channels plots clock-spacing crossed draws wire-margins \
        wire-report wire-plots datasheet-record datasheet

# ------------------------------------------------------------------------------
# Main job: the lane at typical
# ------------------------------------------------------------------------------

# One run at typical with the wire loads as drawn. Sign-off judges every lane row at
# tt here, the slow-corner rows included, so its verdict is printed and not used: the
# job fails only when the lane printed no figures.
lane:
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) lane --corner tt --at wirefactor=1 --out build/lane_tt -j 1 > build/lane_tt.log 2>&1; \
	cat build/lane_tt.log; \
	grep -q '^lane .*errors=' build/lane_tt.log || { echo "make lane: the typical lane printed no figures" >&2; exit 1; }

# the lane's RTL around the model in Icarus, and its reset test
logic:
	$(PYTHON) benches/logic.py

# The logic's OpenROAD flow in a clean build folder, as sign-off runs it. A constraint that
# breaks its row stops the bench after the floorplan with status 0, so the job fails when
# no routed figure was printed.
flow:
	@mkdir -p build
	@$(PYTHON) benches/flow.py --out build/flow > build/flow.log; status=$$?; cat build/flow.log; \
	test $$status -eq 0 || exit $$status; \
	grep -q '^route_violations = ' build/flow.log || { echo "make flow: the flow stopped before placement" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# the open items are printed whatever sign-off's verdict, which decides the exit status
test: unit
	status=0; $(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Longer runs outside CI (reports/), two cores, results recorded in doc/
# ------------------------------------------------------------------------------

OUT ?= build/robust
WIRE_JOBS ?= 4

# block benches at the crossed corners; writes doc/crossed_corners.rst
crossed:
	$(PYTHON) reports/crossed.py $(OUT)/crossed --jobs 2

# the lane over eight mismatch draws at every corner, and with PRBS15 at ss_hot; writes doc/draws.rst
# and prints a signoff/pending row for every stop and every run with errors. DRAW_OPTIONS picks a
# smaller run, for example --corners tt --draws 1,2.
DRAW_JOBS    ?= 2
DRAW_OPTIONS ?=
draws:
	$(PYTHON) reports/draws.py $(OUT)/draws --jobs $(DRAW_JOBS) $(DRAW_OPTIONS)

# every margin at every corner with the wire loads as drawn and doubled, at most four runs at once;
# writes doc/wire_margins.json and doc/wire_margins.rst, and fails when a figure is not given
wire-margins:
	status=0; $(PYTHON) reports/wire_margins.py run build/wire_margins --jobs $(WIRE_JOBS) || status=$$?; \
	$(PYTHON) reports/wire_margins.py report || status=1; exit $$status

# the report again from the committed record
wire-report:
	$(PYTHON) reports/wire_margins.py report

# model bathtub at ss_hot and the training trace at tt, from the lane runs of wire-margins
WIRE_LANES := build/wire_margins
wire-plots:
	$(PYTHON) reports/plot_bathtub.py $(WIRE_LANES)/lane_ss_hot_w1/spec/lane/ss_hot_wirefactor_1.0 \
	    $(WIRE_LANES)/lane_ss_hot_w2/spec/lane/ss_hot_wirefactor_2.0
	$(PYTHON) reports/plot_training.py $(WIRE_LANES)/lane_tt_w1/spec/lane/tt_wirefactor_1.0 \
	    --title "tt, long channel, wirefactor 1"

# ------------------------------------------------------------------------------
# Generated sources and plots
# ------------------------------------------------------------------------------

channels:
	$(PYTHON) channels/fit.py

plots:
	$(PYTHON) channels/plot.py

# doc/flow_layout.png from the layout that make flow left. The GDS is streamed from its final DEF
# by do-gds, which checks no dependency: the gds target would run the whole flow again once any
# source is newer than the layout.
FLOW_WORK ?= build/flow/orfs
flow-plot:
	test -f $(FLOW_WORK)/results/asap7/havrix_lane/base/6_final.def
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_WORK)) do-gds
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_WORK)/results/asap7/havrix_lane/base/6_final.gds doc/flow_layout.png

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------

# clk0 to clk180 spacing of the drawn clock path over 20 mismatch draws at typical
clock-spacing:
	$(PYTHON) reports/clock_spacing.py --corner tt --seeds 20 --out build/clock_spacing_tt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# A whole sign-off run's output is recorded in doc/signoff_record.json. Give RUN the
# run's command, start and tree, and RUN_CPU its CPU seconds by time, when known.
RECORD_FROM ?= build/signoff/havrix
RUN         ?= whole sign-off run in $(RECORD_FROM), recorded $(shell date -u '+%Y-%m-%d %H:%M') UTC on the tree $(shell git describe --always --dirty)
RUN_CPU     ?=

datasheet-record:
	$(PYTHON) reports/datasheet.py record $(RECORD_FROM) --run "$(RUN)" $(if $(RUN_CPU),--cpu-seconds $(RUN_CPU))

# the generated parts of doc/datasheet.rst and README.md section 2, from the record and signoff/pending
datasheet:
	$(PYTHON) reports/datasheet.py write
