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

# The whole ADC with the decimator as kit transistors runs for hours, longer
# than CI allows, so its bench lives in a configuration written here.
build/conversion/conversion.toml: signoff/adc.toml Makefile
	mkdir -p $(@D)
	printf '%s\n' '# written by the Makefile: the conversion bench on top of signoff/adc.toml' \
	  'include = "signoff/adc.toml"' '' '[[bench]]' 'name    = "conversion"' \
	  'deck    = "bench/conversion.sp"' \
	  'post    = "python3 -m model.measure conversion --input=0.3"' 'minutes = 300' > $@

conversion: all build/conversion/conversion.toml
	$(SIGNOFF) sim build/conversion/conversion.toml conversion --corner tt --out build/conversion/run

clean:
	rm -rf build
