# tafslope build and test

SIGNOFF  ?= signoff
CONFIG   := signoff/tafslope.toml
BUILD    := build
RTL      := rtl/tafslope_ctrl.sv rtl/tafslope_cosim.sv
COSIM    := $(BUILD)/rtl/tafslope_cosim.so
TYPICAL  := tt_1v80_27c

LAYOUT   := $(BUILD)/layout/tafslope_core.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout layout-png test unit-test signoff demo extremes dark-mismatch ends-mismatch drivers-sequence solver-check convert16-schematic crossings model-sweep logic flow datasheet-plots reference-deck clean

all: rtl layout

rtl: $(COSIM)

# Build the control logic for d_cosim. vlnggen names its library after the
# first .v file, and with SystemVerilog sources it writes a bare ".so".
$(COSIM): $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen -- --top-module tafslope_cosim \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(BUILD)/rtl/.so || (cat $(BUILD)/rtl/vlnggen.log; exit 1)
	mv $(BUILD)/rtl/.so $@

layout: $(LAYOUT)

# Draw the core. Magic keeps going after a script error, so the GDS is
# removed first and its absence fails the target.
$(LAYOUT): layout/tafslope_core.tcl
	test -f $(MAGICRC) || (echo "no Magic rc file under PDK_ROOT=$(PDK_ROOT)"; exit 1)
	mkdir -p $(BUILD)/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tafslope_core.tcl \
		< /dev/null > $(BUILD)/layout/magic.log 2>&1 || true
	grep '^layout:' $(BUILD)/layout/magic.log || true
	test -f $@ || (tail -20 $(BUILD)/layout/magic.log; exit 1)

# Picture of the drawn core for the documents
layout-png: $(LAYOUT)
	klayout -b -r layout/layout_png.py

unit-test:
	tclsh tests/test_code_error.tcl
	tclsh tests/test_linearity.tcl
	tclsh tests/test_model_params.tcl

CORE_CONFIG := signoff/tafslope_core.toml

# Sign off the drawn core, then the macro on its extraction
signoff: rtl layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

test: unit-test signoff

# The sim exits non-zero while the model_agreement row has no model, so the
# demo judges the run by the codes it printed.
demo: rtl
	-$(SIGNOFF) sim $(CONFIG) convert16 --corner $(TYPICAL) > $(BUILD)/demo.log 2>&1
	tclsh scripts/demo.tcl $(BUILD)/signoff/tafslope.sim.convert16/spec/convert16/$(TYPICAL)/command.log

# Runs outside CI; each writes its summary to doc/records, failures too
RECORDS := doc/records
CORNERS := tt_1v80_27c ss_1v62_m20c ff_1v98_85c
comma := ,
space := $(empty) $(empty)

extremes: rtl layout
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim $(CONFIG) extremes --corner $(subst $(space),$(comma),$(CORNERS)) \
		--out $(BUILD)/signoff/extremes 2>&1 | tee $(RECORDS)/extremes.txt

dark-mismatch: rtl layout
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim $(CONFIG) extremes --corner $(TYPICAL) --samples 10 -j 4 \
		--out $(BUILD)/signoff/dark_mismatch 2>&1 | tee $(RECORDS)/dark-mismatch.txt

# Dark and 4 Iref inputs in mismatch samples at every corner; fails after the
# record if a sample codes the dark input 0 or 4 Iref above 254
ENDS_SAMPLES ?= 20
ends-mismatch: rtl layout
	mkdir -p $(RECORDS)
	{ for corner in $(CORNERS); do \
		echo "ends-mismatch: $$corner, $(ENDS_SAMPLES) mismatch samples"; \
		$(SIGNOFF) sim $(CONFIG) ends --corner $$corner --samples $(ENDS_SAMPLES) -j $$(getconf _NPROCESSORS_ONLN) \
			--out $(BUILD)/signoff/ends_$$corner > $(BUILD)/ends_$$corner.log 2>&1 || echo "ends-mismatch: signoff sim ended non-zero at $$corner, on a missed row or a failed run"; \
		for sample in $$(seq 1 $(ENDS_SAMPLES)); do \
			log=$(BUILD)/signoff/ends_$$corner/spec/ends/$${corner}_sample_$$sample/command.log; \
			echo "sample $$sample: $$(grep -hE '^(iref_pin_ua|dark_code|full_scale_code) = ' $$log | tr '\n' ' ')"; \
		done; \
	done; } 2>&1 | tee $(RECORDS)/ends-mismatch.txt
	@runs=$$((3 * $(ENDS_SAMPLES))); \
		good=$$(awk '/^sample/ { dark = ""; full = ""; \
			for (i = 1; i < NF; i++) { if ($$i == "dark_code") dark = $$(i + 2); if ($$i == "full_scale_code") full = $$(i + 2) } \
			if (dark != "" && full != "" && dark >= 1 && full <= 254) count++ } END { print count + 0 }' $(RECORDS)/ends-mismatch.txt); \
		if [ "$$good" -eq "$$runs" ]; then verdict="ends-mismatch: every sample codes dark 1 or more and 4 Iref 254 or less"; \
		else verdict="ends-mismatch: FAIL, $$good of $$runs samples code dark 1 or more and 4 Iref 254 or less"; fi; \
		echo "$$verdict" | tee -a $(RECORDS)/ends-mismatch.txt; [ "$$good" -eq "$$runs" ]

# Every corner, then 20 mismatch samples at ff; fails after the record if a step is wrong
DRIVERS_FIGURES := steps_checked|wrong_steps|level_errors|parity_overlap_v|parity_gap_ns|d_ns|idd_avg_ua
drivers-sequence:
	mkdir -p $(RECORDS)
	{ for corner in $(CORNERS); do \
		echo "drivers-sequence: $$corner"; \
		$(SIGNOFF) sim $(CONFIG) drivers --corner $$corner -j 2 --out $(BUILD)/signoff/drivers_$$corner; \
		grep -hE '^(wrong step|check failed|($(DRIVERS_FIGURES)) = )' \
			$(BUILD)/signoff/drivers_$$corner/spec/drivers/$$corner/run.log || echo "no figures from $$corner"; \
	done; \
	echo "drivers-sequence: ff_1v98_85c, 20 mismatch samples"; \
	$(SIGNOFF) sim $(CONFIG) drivers --corner ff_1v98_85c --samples 20 -j 2 --out $(BUILD)/signoff/drivers_mismatch; \
	for sample in $$(seq 1 20); do \
		log=$(BUILD)/signoff/drivers_mismatch/spec/drivers/ff_1v98_85c_sample_$$sample/run.log; \
		grep -hE '^(wrong step|check failed)' $$log; \
		echo "sample $$sample: $$(grep -hE '^($(DRIVERS_FIGURES)) = ' $$log | tr '\n' ' ')"; \
	done; } 2>&1 | tee $(RECORDS)/drivers-sequence.txt
	@zeros=$$(grep -oE '(wrong_steps|level_errors) = [0-9]+' $(RECORDS)/drivers-sequence.txt | grep -c ' = 0$$'); \
		if [ "$$zeros" -eq 46 ]; then verdict="drivers-sequence: every step in order at every corner and sample"; \
		else verdict="drivers-sequence: FAIL, $$zeros of 46 counts are zero, so a step is wrong or a run gave no figures"; fi; \
		echo "$$verdict" | tee -a $(RECORDS)/drivers-sequence.txt; [ "$$zeros" -eq 46 ]

# Two levels on the whole converter at typical, once per maximum step; the codes must agree
SOLVER_STEPS ?= 10e-9 5e-9
solver-check: rtl layout
	mkdir -p $(RECORDS)
	{ for step in $(SOLVER_STEPS); do \
		echo "solver-check: maximum step $$step s"; \
		TAFSLOPE_MAX_STEP=$$step TAFSLOPE_JOBS=2 $(SIGNOFF) sim $(CONFIG) solver_check --corner $(TYPICAL) -j 2 \
			--out $(BUILD)/signoff/solver_check_$$step; \
	done; } 2>&1 | tee $(RECORDS)/solver-check.txt
	tclsh scripts/solver_check.tcl $(foreach step,$(SOLVER_STEPS),$(step) \
		$(BUILD)/signoff/solver_check_$(step)/spec/solver_check/$(TYPICAL)/command.log) \
		> $(BUILD)/solver-check.verdict 2>&1; status=$$?; \
		cat $(BUILD)/solver-check.verdict | tee -a $(RECORDS)/solver-check.txt; exit $$status

# The sixteen levels at typical with the core on its schematic, where the specification states them
convert16-schematic: rtl
	mkdir -p $(RECORDS)
	$(SIGNOFF) sim $(CONFIG) convert16 --schematic --corner $(TYPICAL) -j 4 \
		--out $(BUILD)/signoff/convert16_schematic 2>&1 | tee $(RECORDS)/convert16-schematic.txt

# Each block's shortest bench at the crossings of the ranges, on the same cells
CROSSINGS := ss_1v62_m20c ff_1v62_85c ss_1v62_m20c_lowrc ff_1v98_85c_highrc
CROSSING_BENCHES := startup conveyor copy comparator unit drivers

crossings: rtl layout
	mkdir -p $(RECORDS)
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "== $$bench at $$corner"; \
			$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner -j 4 \
				--out $(BUILD)/signoff/crossings || echo "FAILED: $$bench at $$corner"; \
		done; \
	done 2>&1 | tee $(RECORDS)/crossings.txt

# The real-number model from 0 to 4.8 Iref in steps of 1/16 LSB, and its linearity
PARAMS ?= tests/cases/model/typical.params
STEP ?= 0.0625
model-sweep:
	tclsh model/sweep.tcl $(PARAMS) $(BUILD)/model $(STEP)

# Self-checking testbench of the control logic around the model, in Icarus
logic:
	tclsh tests/logic/run.tcl

# Control logic through the OpenROAD flow, into build/flow
flow:
	tclsh flow/flow.tcl

# The datasheet's DNL and INL plot, from the model sweeps of the last signoff run
MODEL_RUNS := $(BUILD)/signoff/tafslope/spec/model
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl doc/model_linearity.png \
		"tt 1.8 V 27 C" $(MODEL_RUNS)/tt_1v80_27c/sweep/sweep.txt \
		"ss 1.62 V -20 C" $(MODEL_RUNS)/ss_1v62_m20c/sweep/sweep.txt \
		"ff 1.98 V 85 C" $(MODEL_RUNS)/ff_1v98_85c/sweep/sweep.txt

# The reference deck of the CI cost: the residue deck and the schematic blocks of
# one commit, copied into tests/cases/reference, which is never written again
REFERENCE_COMMIT := f369d4c
REFERENCE_FILES := benches/residue.sp analog/tafslope_core.spice analog/tafslope_refmirror.spice \
	analog/tafslope_comparator.spice analog/tafslope_drivers.spice analog/tafslope_bias.spice
reference-deck:
	mkdir -p $(BUILD)
	for file in $(REFERENCE_FILES); do \
		git show $(REFERENCE_COMMIT):$$file > $(BUILD)/reference.copy || exit 1; \
		sed 's#^\.include \.\./analog/#.include #' $(BUILD)/reference.copy > tests/cases/reference/$$(basename $$file); \
	done

clean:
	rm -rf $(BUILD)
