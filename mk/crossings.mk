# ----------------------------------------------------------------------------
# crossings.mk    block benches at the corner crossings, outside CI
# ----------------------------------------------------------------------------

CROSSINGS_BUILD   := build/crossings
CROSSINGS_CONFIG  := $(CROSSINGS_BUILD)/crossings.toml
CROSSINGS_BENCHES := ota1_loop ota2_loop settling startup comparator clockgen sampler
CROSSINGS_CORNERS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSINGS_CORES   ?= 3

.PHONY: crossings

# The crossings are corners of this configuration alone. Each keeps the
# supply and temperature of a sign-off corner and moves one other axis.
$(CROSSINGS_CONFIG): signoff/adc.toml mk/crossings.mk
	mkdir -p $(@D)
	printf '%s\n' '# written by mk/crossings.mk: corner crossings on top of signoff/adc.toml' \
	  'include = "signoff/adc.toml"' '' \
	  '[[corner]]' 'name    = "ss_cold"' 'process = "ss"' 'vdd     = 1.62' 'temp    = 0' \
	  'params  = {vref = 0.9}' '' \
	  '[[corner]]' 'name    = "ff_hot_low"' 'process = "ff"' 'vdd     = 1.62' 'temp    = 70' \
	  'params  = {vref = 0.9}' '' \
	  '[[corner]]' 'name    = "ss_passives_low"' 'process = "ss"' 'vdd     = 1.62' 'temp    = 0' \
	  'res     = "low"' 'cap     = "low"' 'params  = {vref = 0.9}' '' \
	  '[[corner]]' 'name    = "ff_passives_high"' 'process = "ff"' 'vdd     = 1.98' 'temp    = 70' \
	  'res     = "high"' 'cap     = "high"' 'params  = {vref = 0.9}' > $@

crossings: $(CROSSINGS_CONFIG)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) \
	  --corner $(shell echo $(CROSSINGS_CORNERS) | tr ' ' ',') \
	  --out $(CROSSINGS_BUILD)/run -j $(CROSSINGS_CORES)
