# Duftank build and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/duftank.toml
CORE_CONFIG := signoff/duftank_core.toml
BUILD := build
COSIM := $(BUILD)/rtl/duftank_counter_cosim.vvp
BENCHES := tune wake rewake pnoise whole noosc pd power hd2 buffer divider detector control model logic flow

.PHONY: all rtl layout layout-png datasheet-plots extract flow crossings FORCE whole unit logic-test cosim-test \
	signoff signoff-macro release \
	signoff-core test cpu timestep pending clean

all: whole

# Build the counter for d_cosim
rtl: $(COSIM)

$(COSIM): rtl/duftank_counter_cosim.sv rtl/duftank_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s duftank_counter_cosim -o $@ $^

# Draw the core with the kit's Magic generators
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/duftank_core.gds

$(BUILD)/layout/duftank_core.gds: layout/duftank_core.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/duftank_core.tcl > $(BUILD)/layout/magic.log 2>&1 \
		|| { cat $(BUILD)/layout/magic.log; exit 1; }
	test -s $@

# Plot the core for the datasheet
layout-png: $(BUILD)/layout/duftank_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/duftank_core_layout.png

# Plot the datasheet's curves from the last signoff run of the macro
datasheet-plots:
	tclsh doc/plot_datasheet.tcl $(BUILD)/signoff/duftank doc

# Run the whole circuit at typical
whole: rtl extract
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# Run the measurement and logic tests
unit:
	tclsh tests/run_tests.tcl

# Run the logic bench alone, failing on any failed case or unknown output
LOGIC_PARAMS ?= model/params/tt

logic-test:
	tclsh tb/logic.tcl -check $(LOGIC_PARAMS) $(BUILD)/logic-test

cosim-test: rtl
	tclsh tests/cosim/run.tcl $(BUILD)/cosim-build $(BUILD)/cosim-run

# Extract the core and merge its fingers back into the schematic's devices
EXTRACTED := $(BUILD)/extracted/duftank_core_merged.spice

extract: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/layout/duftank_core.gds layout/merge_fingers.tcl spice/duftank_core.spice
	$(SIGNOFF) extract $(CORE_CONFIG) duftank_core
	tclsh layout/merge_fingers.tcl $(BUILD)/extracted/duftank_core.spice $@ spice/duftank_core.spice

# Take the counter through the stock OpenROAD flow and write its supply currents
FLOW_SPICE := $(BUILD)/flow/duftank_counter_power.spice

flow: $(FLOW_SPICE)

$(FLOW_SPICE): rtl/duftank_counter.sv $(wildcard flow/*)
	flow/run_flow.sh

# Sign off both configurations side by side: the core's three long runs take cores that
# the macro's many runs leave idle near their end. make prints each one's output whole
# when it ends, and fails if either fails.
signoff: rtl extract flow
	$(MAKE) --no-print-directory -j2 --output-sync=target signoff-macro signoff-core

signoff-macro:
	$(SIGNOFF) run $(CONFIG) $(SIGNOFF_FLAGS)

signoff-core:
	$(SIGNOFF) run $(CORE_CONFIG) $(SIGNOFF_FLAGS)

# Run both configurations with the release bars, which also plant the release-only faults
release: rtl extract flow
	$(MAKE) --no-print-directory -j2 --output-sync=target SIGNOFF_FLAGS=--release signoff-macro signoff-core

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The unit tests and the d_cosim test run beside both sign-off runs, on cores that their
# first minutes leave free; each target's output is printed whole when it ends.
test: rtl extract flow
	$(MAKE) --no-print-directory -j6 --output-sync=target unit cosim-test pending signoff-macro signoff-core

# Record the CPU time of every bench at typical
# Each bench is its own target, so make -j runs them side by side; user time is what
# the budget counts, and it grows a little when the runs share the machine.
CPU_LOGS := $(foreach bench,$(BENCHES),$(BUILD)/cpu/$(bench).txt) $(BUILD)/cpu/core.txt

cpu: $(CPU_LOGS)
	@{ cat $(CPU_LOGS); awk '{ print "flow build: " $$1 " s user, " $$2 " s system, " $$3 " s wall" }' \
		$(BUILD)/flow/cpu.txt; } | tee $(BUILD)/cpu.txt

$(BUILD)/cpu/core.txt: FORCE | rtl extract flow
	@mkdir -p $(dir $@)
	@/usr/bin/time -f "core: %U s user, %e s wall" -o $@ \
		$(SIGNOFF) sim $(CORE_CONFIG) core --corner tt --samples 0 --out $(BUILD)/cpu/core \
		> $(BUILD)/cpu/core.log 2>&1 || echo "core: failed, see $(BUILD)/cpu/core.log" >> $@

$(BUILD)/cpu/%.txt: FORCE | rtl extract flow
	@mkdir -p $(dir $@)
	@/usr/bin/time -f "$*: %U s user, %e s wall" -o $@ \
		$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 --out $(BUILD)/cpu/$* \
		> $(BUILD)/cpu/$*.log 2>&1 || echo "$*: failed, see $(BUILD)/cpu/$*.log" >> $@

# Run each block's shortest bench at the crossings of the specification's ranges
# Each run is its own target, so make -j runs them side by side.
CROSSINGS := ss_cold_passives_low ff_hot_low_supply sf_cold_low_supply fs_cold_low_supply \
	sf_hot_high_supply fs_hot_high_supply
CROSSING_BENCHES := control buffer divider detector wake
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench)_$(corner).log))

# The tuning curve at ss and ff, both supply ends and both temperature ends
TUNE_CROSSINGS := ss_cold_passives_low ss_cold_high_supply ss_hot_low_supply ss_hot_high_supply \
	ff_cold_low_supply ff_cold_high_supply ff_hot_low_supply ff_hot_high_supply
CROSSING_LOGS += $(foreach corner,$(TUNE_CROSSINGS),$(BUILD)/crossings/tune_$(corner).log)

crossings: $(CROSSING_LOGS)
	@rm -f $(BUILD)/crossings/summary.txt
	@for log in $(CROSSING_LOGS); do \
		grep -E "^(row|[a-z]+ [a-z_]+:)" $$log >> $(BUILD)/crossings/summary.txt \
			|| echo "$$log: no figures" >> $(BUILD)/crossings/summary.txt; \
	done
	@cat $(BUILD)/crossings/summary.txt

# Split each log's name into its bench, the first word, and its crossing
crossing_bench = $(firstword $(subst _, ,$(1)))
crossing_corner = $(patsubst $(call crossing_bench,$(1))_%,%,$(1))

$(BUILD)/crossings/%.log: FORCE | rtl extract
	@mkdir -p $(dir $@)
	@echo "crossings: $(call crossing_bench,$*) at $(call crossing_corner,$*)"
	-@$(SIGNOFF) sim tb/crossings.toml $(call crossing_bench,$*) --corner $(call crossing_corner,$*) \
		--samples 0 --out $(BUILD)/crossings/$* > $@ 2>&1

FORCE:

# Run copies of the wake bench with slow and late pin currents, and long ones for drift
# tb/wake_variants.tcl writes the copies from tb/wake.sp. Each run is its own target, so
# make -j2 runs two side by side; the reports go to build/wake_variants. The long run's
# drift still moves with the step, so make longwake LONGWAKE_STEP=1.75p reruns it finer.
WAKE_VARIANTS := $(BUILD)/wake_variants
PINWAKE_CORNERS := tt ss_cold
PINWAKE_BENCHES := pin_step pin_tau20 pin_tau40 pin_tau100 pin_delay200
PINWAKE_LOGS := $(foreach corner,$(PINWAKE_CORNERS),$(foreach bench,$(PINWAKE_BENCHES),$(WAKE_VARIANTS)/$(bench)-$(corner).log))
LONGWAKE_CORNERS := ss_cold sf_cold_low_supply
LONGWAKE_STEP := 2.5p
LONGWAKE_LOGS := $(foreach corner,$(LONGWAKE_CORNERS),$(WAKE_VARIANTS)/longwake-$(corner).log)

.PHONY: pinwake longwake wake-variant-decks

pinwake: $(PINWAKE_LOGS)
	tclsh tb/wake_variants.tcl pinwake $(WAKE_VARIANTS) $(PINWAKE_CORNERS)

longwake: $(LONGWAKE_LOGS)
	tclsh tb/wake_variants.tcl longwake $(WAKE_VARIANTS) $(LONGWAKE_CORNERS)

wake-variant-decks:
	tclsh tb/wake_variants.tcl decks $(WAKE_VARIANTS) $(LONGWAKE_STEP)

$(WAKE_VARIANTS)/%.log: FORCE | rtl extract wake-variant-decks
	@echo "wake variants: $(firstword $(subst -, ,$*)) at $(lastword $(subst -, ,$*))"
	-@$(SIGNOFF) sim tb/wake_variants.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		--samples 0 --out $(WAKE_VARIANTS)/$* > $@ 2>&1

# Rerun the tune and wake benches at half their step and the tune bench at a tenth of its reltol
timestep: extract
	tclsh tests/timestep.tcl $(CONFIG) $(SIGNOFF)

# Fit the model at its corners, then keep each corner's parameter file
.PHONY: model-fit model-params model-curves model-count
MODEL_CORNERS := tt ss_cold ff_hot

model-fit: extract
	@for corner in $(MODEL_CORNERS); do \
		echo "model-fit: fitting at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(BUILD)/model-$$corner || exit 1; \
	done

model-params:
	@for corner in $(MODEL_CORNERS); do \
		run=$(BUILD)/model-$$corner/spec/model/$$corner/duftank_params.svh; \
		test -f $$run || { echo "model-params: no $$run, run make model-fit first"; exit 1; }; \
		mkdir -p model/params/$$corner; \
		cp $$run model/params/$$corner/duftank_params.svh || exit 1; \
		echo "model-params: $$run"; \
	done

# Run the model's tuning curves and test counts from the committed parameter files
model-curves:
	tclsh model/records.tcl curves $(BUILD)/model-curves

model-count:
	tclsh model/records.tcl count $(BUILD)/model-count

clean:
	rm -rf $(BUILD)
