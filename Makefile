# ---------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the lorsig ADC
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps test signoff pending convert conversion plots clean

all: decimator-netlist cosim layout

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
-include mk/flow.mk

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, pytest, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy pytest klayout

# ---------------------------------------------------------------------------
# Project tests
# ---------------------------------------------------------------------------

test: deps all rtl-test
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

# The configurations run side by side and print their logs when done. adc
# takes every core, since integrator1 holds one core for only its first few
# minutes, and a share of nproc - 1 would leave a 2-core machine on one core
# for the rest of the run.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
NPROC                     := $(shell nproc)
SIGNOFF_CORES_adc         ?= $(NPROC)
SIGNOFF_CORES_integrator1 ?= 1

.PHONY: $(SIGNOFF_RUNS)

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: all
	@mkdir -p build
	@status=0; $(SIGNOFF) run signoff/$*.toml -j $(or $(SIGNOFF_CORES_$*),1) \
	  > build/signoff-$*.log 2>&1 || status=$$?; \
	  cat build/signoff-$*.log; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

# One whole conversion at tt with the decimator co-simulated (bench/convert.sp):
# make convert VIN=0.3. Its run at tt took 12.0 minutes (76,087 timepoints)
# with nothing else running, and its time-out is 60 minutes, over four times
# that.
VIN ?= 0.3

# Both files are written anew at each call, since VIN is not a file that make
# can compare.
build/convert/convert.sp: bench/convert.sp FORCE
	mkdir -p $(@D)
	sed 's/^VIN   vin 0 .*$$/VIN   vin 0 $(VIN)/' $< > $@
	grep -q '^VIN   vin 0 $(VIN)$$' $@

build/convert/convert.toml: signoff/adc.toml FORCE
	mkdir -p $(@D)
	printf '%s\n' '# written by the Makefile: one co-simulated conversion on top of signoff/adc.toml' \
	  'include = "signoff/adc.toml"' '' '[[bench]]' 'name    = "convert"' \
	  'deck    = "build/convert/convert.sp"' \
	  'post    = "python3 -m bench.measure convert --input=$(VIN)"' 'minutes = 60' > $@

convert: all build/convert/convert.sp build/convert/convert.toml
	$(SIGNOFF) sim build/convert/convert.toml convert --corner tt --out build/convert/run -j 1
	@grep -h '^input ' build/convert/run/spec/convert/tt/post.log

# The whole ADC with the decimator as its kit transistors, at tt, as CI runs it
conversion: all
	$(SIGNOFF) sim signoff/adc.toml conversion --corner tt --out build/conversion/run -j 1

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

# The transfer bench (for the model's block figures), ota1_loop and settling
# at tt, then the PNG files in doc/
PLOTS := build/plots

plots: all
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIGNOFF) sim signoff/adc.toml transfer ota1_loop settling --corner tt --out $(PLOTS)/run -j 1
	$(PYTHON) doc/plots.py --model $(PLOTS)/run/spec/transfer/tt \
	  --loop $(PLOTS)/run/spec/ota1_loop/tt --settling $(PLOTS)/run/spec/settling/tt

clean:
	rm -rf build

FORCE:
