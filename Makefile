# ---------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the lorsig ADC
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps test signoff pending conversion clean

all: decimator-netlist cosim

include mk/logic.mk
-include mk/flow.mk

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# ---------------------------------------------------------------------------
# Project tests
# ---------------------------------------------------------------------------

test: deps all rtl-test
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

conversion: all
	$(SIGNOFF) sim signoff/adc.toml conversion --corner tt

clean:
	rm -rf build
