# ----------------------------------------------------------------------------
# layout.mk    drawn first integrator and its picture
# ----------------------------------------------------------------------------

LAYOUT_BUILD  := build/layout
LAYOUT_CELLS  := sampler1 ota1
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
PYTHON_EXE    ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_BUILD)/%.gds: layout/integrator1.py spice/%.spice
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/integrator1.py $* spice/$*.spice $@

layout-png: doc/layout.png

doc/layout.png: layout/png.py $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py $@ $(LAYOUT_GDS)
