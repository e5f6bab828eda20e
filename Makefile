CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise esd_ps esd_nd clamp power system
CORNER ?= tt

.PHONY: all $(BENCHES) test unit perimeter pending signoff clean

all: $(BENCHES)

$(BENCHES):
	signoff sim signoff/cavrin.toml $@ --corner $(CORNER) --samples 0

test: unit perimeter pending signoff

unit:
	tclsh tests/all.tcl

perimeter:
	tclsh tests/diode_perimeter.tcl netlist/esd_pad_pair.spice netlist/esd_core_pair.spice

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
