# ============================================================================
# Makefile       KAKRA tests, sign-off and design runs
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/kakra.toml

.PHONY: all test sim blocks signoff check pending clean

all: test

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

sim:
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 0

blocks:
	$(SIGNOFF) sim $(CONFIG) bias --corner tt
	$(SIGNOFF) sim $(CONFIG) load --corner tt

clean:
	rm -rf build .pytest_cache
