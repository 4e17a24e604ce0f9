# ----------------------------------------------------------------------------
# logic.mk    decimator test, synthesis, netlist and co-simulation image
# ----------------------------------------------------------------------------

LOGIC_BUILD   := build/decimator
LOGIC_RTL     := rtl/decimator.sv
LOGIC_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_MODELS  := $(PDK_ROOT)/sky130A/libs.tech/combined
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_HOLDOFF := $(shell sed -n 's/.*parameter int HOLDOFF_CYCLES *= *\([0-9][0-9]*\).*/\1/p' $(LOGIC_RTL))
LOGIC_PORTS   := CLK RST_N START BIT D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 \
                 DONE RSTINT VPWR VGND

.PHONY: rtl-test logic-figures gate-test decimator-netlist cosim cosim-check netlist-check powerup

# Icarus testbench
rtl-test: logic-figures
	grep -qx 'failures = 0' $(LOGIC_BUILD)/logic_figures.log
	grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/logic_figures.log

# Same run for the sign-off bench, which judges the figures itself. A run
# that prints no figures fails.
logic-figures: $(LOGIC_BUILD)/decimator_tb.vvp
	vvp -n $< > $(LOGIC_BUILD)/logic_figures.log 2>&1
	cat $(LOGIC_BUILD)/logic_figures.log
	grep -Eq '^failures = [0-9]+$$' $(LOGIC_BUILD)/logic_figures.log
	grep -Eq '^unknown_outputs = [0-9]+$$' $(LOGIC_BUILD)/logic_figures.log

$(LOGIC_BUILD)/decimator_tb.vvp: $(LOGIC_RTL) tests/decimator_tb.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $^

# Same testbench on the synthesized gates, with the kit's functional models
gate-test: $(LOGIC_BUILD)/decimator_gates.vvp
	vvp -n $< | tee $(LOGIC_BUILD)/gate_test.log
	grep -qx 'failures = 0' $(LOGIC_BUILD)/gate_test.log
	grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/gate_test.log

$(LOGIC_BUILD)/decimator_gates.vvp: $(LOGIC_BUILD)/decimator.json tests/decimator_tb.sv $(LOGIC_RTL)
	test -n "$(LOGIC_HOLDOFF)"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -DGATE_HOLDOFF=$(LOGIC_HOLDOFF) -s decimator_tb -o $@ \
	    $(LOGIC_KIT)/verilog/primitives.v $(LOGIC_KIT)/verilog/sky130_fd_sc_hd.v \
	    $(LOGIC_BUILD)/decimator_synth.v tests/decimator_tb.sv

# Synthesis and kit-ordered SPICE netlist, with the clock path to the
# registers that take BIT for the BIT timing bench
decimator-netlist: $(LOGIC_BUILD)/decimator.spice

$(LOGIC_BUILD)/decimator.json: $(LOGIC_RTL) flow/synth.tcl | $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/decimator.spice: $(LOGIC_BUILD)/decimator.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice $@ \
	    --top decimator --order "$(LOGIC_PORTS)" \
	    --sampling $(LOGIC_BUILD)/decimator_sampling.spice --liberty $(LOGIC_LIBERTY)

# Image for d_cosim
cosim: $(LOGIC_BUILD)/decimator.vvp

$(LOGIC_BUILD)/decimator.vvp: $(LOGIC_RTL) | $(LOGIC_BUILD)
	iverilog -g2012 -o $@ $<

# Decks outside signoff get the typical header that signoff would give them.
# The continuous models expand far faster than the binned ones of sky130.lib.spice.
LOGIC_CONTINUOUS := parameters_fet_tt parameters_res_nom parameters_cap_nom models_global \
                    models_fet models_bjt models_diodes models_resistors models_capacitors
LOGIC_CORNER     := corners/tt.spice corners/tt/specialized_cells.spice \
                    rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice

define logic_deck
	mkdir -p $(2)
	{ echo "$(3)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in $(LOGIC_CONTINUOUS); do echo ".include $(LOGIC_MODELS)/continuous/$$f.spice"; done; \
	  for f in $(LOGIC_CORNER); do echo ".include $(LOGIC_MODELS)/$$f"; done; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.8 vref=0.9"; \
	  echo ".include $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice"; \
	  tail -n +2 $(1) | sed 's|\$$ROOT|$(CURDIR)|g'; } > $(2)/run.sp
	cd $(2) && ngspice -b run.sp > run.log 2>&1
	grep -E '^[a-z_]+ += ' $(2)/run.log
endef

cosim-check: cosim
	grep -qx '\.param holdoff = $(LOGIC_HOLDOFF)' bench/cosim_check.sp
	$(call logic_deck,bench/cosim_check.sp,$(LOGIC_BUILD)/cosim_check,cosim check run)
	grep -Eq '^word_error += 0\.0+e\+00$$' $(LOGIC_BUILD)/cosim_check/run.log

# The transistor netlist alone for one conversion at tt, outside CI
netlist-check: decimator-netlist
	grep -qx '\.param holdoff = $(LOGIC_HOLDOFF)' flow/netlist_check.sp
	uptime
	$(call logic_deck,flow/netlist_check.sp,$(LOGIC_BUILD)/netlist_check,netlist check run)
	uptime
	grep -E '^(Total (elapsed|CPU) time|Transient (timepoints|iterations)|Load time)' \
	    $(LOGIC_BUILD)/netlist_check/run.log
	grep -Eq '^mismatches += 0\.0+e\+00$$' $(LOGIC_BUILD)/netlist_check/run.log

# First conversion after supply ramps, outside CI
POWERUP_BUILD := build/powerup

$(POWERUP_BUILD)/powerup.toml: mk/logic.mk bench/powerup.sp
	mkdir -p $(@D)
	sed 's/^\.param tramp = 1u$$/.param tramp = 1m/' bench/powerup.sp > $(POWERUP_BUILD)/powerup_1ms.sp
	grep -q '^\.param tramp = 1m$$' $(POWERUP_BUILD)/powerup_1ms.sp
	printf '%s\n' '# written by mk/logic.mk: the power-up benches on top of signoff/adc.toml' \
	  'include = "signoff/adc.toml"' '' \
	  '[[bench]]' 'name    = "powerup_1us"' 'deck    = "bench/powerup.sp"' \
	  'post    = "python3 -m bench.measure powerup --input=0.3"' 'minutes = 60' '' \
	  '[[bench]]' 'name    = "powerup_1ms"' 'deck    = "$(POWERUP_BUILD)/powerup_1ms.sp"' \
	  'post    = "python3 -m bench.measure powerup --input=0.3"' 'minutes = 120' > $@

powerup: cosim $(POWERUP_BUILD)/powerup.toml
	grep -qx '\.param holdoff = $(LOGIC_HOLDOFF)' bench/powerup.sp
	for corner in slow_cold fast_hot; do \
	  for bench in powerup_1us powerup_1ms; do \
	    signoff sim $(POWERUP_BUILD)/powerup.toml $$bench --corner $$corner \
	      --out $(POWERUP_BUILD)/$$bench.$$corner || exit 1; \
	  done; \
	done

$(LOGIC_BUILD):
	mkdir -p $@
