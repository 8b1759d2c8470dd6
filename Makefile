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
# benches/whole.sp and benches/dc.sp are written from their schedules.
decks:
	tclsh benches/whole/generate.tcl
	tclsh benches/dc/generate.tcl

# TESTS
# The committed decks must equal what their generators write now.
test: rtl
	tclsh tests/tcl/all.tcl
	mkdir -p build/decks
	cp benches/whole.sp benches/dc.sp build/decks/
	$(MAKE) --no-print-directory decks
	diff build/decks/whole.sp benches/whole.sp
	diff build/decks/dc.sp benches/dc.sp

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
	signoff sim signoff/kaosa.toml whole --corner typical
	tclsh benches/whole/plot.tcl build/signoff/kaosa.sim.whole/spec/whole/typical doc/rebuilt_typical.png

clean:
	rm -rf build
