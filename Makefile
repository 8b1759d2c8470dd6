SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl decks test check demo clean

all: rtl

# CONTROL REGISTER FOR d_cosim
rtl: build/rtl/kaosa_ctrl.vvp

build/rtl/kaosa_ctrl.vvp: rtl/kaosa_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# GENERATED DECKS
# benches/whole.sp, dc.sp and sat.sp are written from the whole run's schedule,
# and benches/enable.sp from its own.
decks:
	tclsh benches/whole/generate.tcl
	tclsh benches/dc/generate.tcl
	tclsh benches/sat/generate.tcl
	tclsh benches/enable/generate.tcl

# TESTS
# The committed decks must equal what their generators write now.
test: rtl
	tclsh tests/tcl/all.tcl
	mkdir -p build/decks
	cp benches/whole.sp benches/dc.sp benches/sat.sp benches/enable.sp build/decks/
	$(MAKE) --no-print-directory decks
	diff build/decks/whole.sp benches/whole.sp
	diff build/decks/dc.sp benches/dc.sp
	diff build/decks/sat.sp benches/sat.sp
	diff build/decks/enable.sp benches/enable.sp

# SIGN-OFF
# Only a last line of SIGNOFF PASS is signed off; OPEN means every miss is pending.
check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# DEMO
# Rebuilds the bitline and sense enable at the typical corner and plots them.
demo: rtl
	@command -v gnuplot >/dev/null || { echo "demo: installing gnuplot-nox"; \
		apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	@echo "demo: simulating the whole circuit at the typical corner, about 50 CPU minutes"
	signoff sim signoff/kaosa.toml whole --corner typical --samples 0 --out build/signoff/demo
	@echo "demo: plotting the rebuilt bitline and sense enable"
	tclsh benches/whole/plot.tcl build/signoff/demo/spec/whole/typical doc/rebuilt_typical.png

clean:
	rm -rf build
