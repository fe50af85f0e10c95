# ==============================================================================
# Makefile -- Havrix receiver slice
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/havrix.toml

.PHONY: lane logic test unit signoff pending channels plots

# ------------------------------------------------------------------------------
# Main job: the lane at typical
# ------------------------------------------------------------------------------

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# the lane's RTL around the model in Icarus, and its reset test
logic:
	$(PYTHON) benches/logic.py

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
# Generated sources and plots
# ------------------------------------------------------------------------------

channels:
	$(PYTHON) channels/fit.py

plots:
	$(PYTHON) channels/plot.py
