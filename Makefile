SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl decks test check demo studies convergence clean

all: rtl

# CONTROL REGISTER FOR d_cosim
rtl: build/rtl/kaosa_ctrl.vvp

build/rtl/kaosa_ctrl.vvp: rtl/kaosa_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# GENERATED DECKS
# benches/whole.sp, dc.sp, sat.sp and source.sp are written from the whole run's
# schedule, and benches/enable.sp from its own.
decks:
	tclsh benches/whole/generate.tcl
	tclsh benches/dc/generate.tcl
	tclsh benches/sat/generate.tcl
	tclsh benches/enable/generate.tcl
	tclsh benches/source/generate.tcl

# TESTS
# The committed decks must equal what their generators write now.
test: rtl
	tclsh tests/tcl/all.tcl
	mkdir -p build/decks
	cp benches/whole.sp benches/dc.sp benches/sat.sp benches/enable.sp benches/source.sp build/decks/
	$(MAKE) --no-print-directory decks
	diff build/decks/whole.sp benches/whole.sp
	diff build/decks/dc.sp benches/dc.sp
	diff build/decks/sat.sp benches/sat.sp
	diff build/decks/enable.sp benches/enable.sp
	diff build/decks/source.sp benches/source.sp

# SIGN-OFF
# Only a last line of SIGNOFF PASS is signed off; OPEN means every miss is pending.
check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# DEMO
# Rebuilds the bitline and sense enable at the typical corner and plots them.
demo:
	@command -v gnuplot >/dev/null || { echo "demo: installing gnuplot-nox"; \
		apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	@echo 'exit [catch {package require math::linearalgebra}]' | tclsh >/dev/null 2>&1 || { echo "demo: installing tcl and tcllib"; \
		apt-get update -qq && apt-get install -y -qq tcl tcllib >/dev/null; }
	@for tool in ngspice iverilog signoff; do \
		command -v $$tool >/dev/null || { echo "demo: $$tool is missing, and comes with the machine's EDA tools"; exit 1; }; \
	done
	@echo "demo: compiling the control register"
	@$(MAKE) --no-print-directory rtl
	@echo "demo: simulating the whole circuit at the typical corner, about an hour on one core"
	@signoff sim signoff/kaosa.toml whole --corner typical --samples 0 --out build/signoff/demo & \
		run=$$!; minutes=0; \
		while kill -0 $$run 2>/dev/null; do \
			sleep 60; minutes=$$((minutes + 1)); \
			kill -0 $$run 2>/dev/null && echo "demo: still simulating, $$minutes min so far"; \
		done; \
		wait $$run
	@echo "demo: plotting the rebuilt bitline and sense enable"
	tclsh benches/whole/plot.tcl build/signoff/demo/spec/whole/typical doc/rebuilt_typical.png

# STUDIES
# The shared-supply and source-impedance benches cost about 54 and 38 CPU minutes,
# so they run here and not in CI. Their rows are in studies/*.toml.
studies: rtl
	signoff sim studies/supply.toml supply --corner typical --samples 0 --out build/studies/supply
	signoff sim studies/source.toml source --corner typical --samples 0 --out build/studies/source

# TIME-STEP CONVERGENCE
# The dc and isolate benches at 100, 20 and 10 ps maximum steps, each compared with
# its 10 ps run. Not part of CI. make -j4 convergence runs four simulations at once.
STEP_BENCHES := dc_10_first dc_10_second isolate_10 dc_100 dc_100_second dc_20_first dc_20_second \
	isolate_100 isolate_20
STEP_CORNERS := typical fast_hot
STEP_VDD_typical := 1.8
STEP_VDD_fast_hot := 1.98
step_folder = build/convergence/$(1)_$(2)/spec/$(1)/$(2)

build/convergence/decks: studies/convergence/generate.tcl benches/dc/generate.tcl benches/dc/schedule.tcl benches/isolate.sp
	mkdir -p build/convergence
	tclsh studies/convergence/generate.tcl
	touch $@

define step_run
build/convergence/$(1)_$(2).time: build/rtl/kaosa_ctrl.vvp build/convergence/decks
	/usr/bin/time -f "%U %S" -o $$@.partial signoff sim studies/convergence.toml $(1) \
		--corner $(2) --samples 0 -j 1 --out build/convergence/$(1)_$(2)
	mv $$@.partial $$@
endef
$(foreach bench,$(STEP_BENCHES),$(foreach corner,$(STEP_CORNERS),$(eval $(call step_run,$(bench),$(corner)))))

convergence: $(foreach bench,$(STEP_BENCHES),$(foreach corner,$(STEP_CORNERS),build/convergence/$(bench)_$(corner).time))
	@status=0; \
	$(foreach corner,$(STEP_CORNERS), \
		echo "dc at $(corner), against the 10 ps runs"; \
		SIGNOFF_VDD=$(STEP_VDD_$(corner)) tclsh studies/convergence/compare.tcl dc \
			"$(call step_folder,dc_10_first,$(corner))@0,1 $(call step_folder,dc_10_second,$(corner))@2,3" \
			$(call step_folder,dc_100,$(corner)) $(call step_folder,dc_100_second,$(corner))@2,3 \
			$(call step_folder,dc_20_first,$(corner))@0,1 $(call step_folder,dc_20_second,$(corner))@2,3 \
			|| status=1; \
		echo "isolate at $(corner), against the 10 ps run"; \
		SIGNOFF_VDD=$(STEP_VDD_$(corner)) tclsh studies/convergence/compare.tcl isolate \
			$(call step_folder,isolate_10,$(corner)) $(call step_folder,isolate_100,$(corner)) \
			$(call step_folder,isolate_20,$(corner)) || status=1;) \
	for run in $^; do echo "$$run: CPU seconds, user and system, $$(cat $$run)"; done; \
	exit $$status

clean:
	rm -rf build
