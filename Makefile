SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl decks test check demo studies clean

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

clean:
	rm -rf build
