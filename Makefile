# ==============================================================================
# Makefile -- Havrix receiver slice
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/havrix.toml

.PHONY: lane test unit signoff pending channels plots crossed draws

# ------------------------------------------------------------------------------
# Main job: the lane at typical
# ------------------------------------------------------------------------------

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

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
# Longer runs outside CI, two cores, results recorded in doc/
# ------------------------------------------------------------------------------

OUT ?= build/robust

# block benches at the crossed corners; writes doc/crossed_corners.rst
crossed:
	$(PYTHON) benches/crossed.py $(OUT)/crossed --jobs 2

# the lane at four more mismatch draws and with PRBS15 at ss_hot
draws:
	$(PYTHON) benches/draws.py $(OUT)/draws --jobs 2

# ------------------------------------------------------------------------------
# Generated sources and plots
# ------------------------------------------------------------------------------

channels:
	$(PYTHON) channels/fit.py

plots:
	$(PYTHON) channels/plot.py
