CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise esd_ps esd_nd clamp power system model
PIECES := esd_pad_pair esd_core_pair rail_clamp lna_core
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all $(BENCHES) model-test test unit perimeter pending signoff layout extract crossings headroom linearity plots clean

all: $(BENCHES)

$(BENCHES): extract
	signoff sim signoff/cavrin.toml $@ --corner $(CORNER) --samples 0

test: extract unit model-test perimeter pending signoff

# each piece, then the core that places them; every script starts from a clean cell
layout: $(PIECES:%=build/gds/%.gds) build/gds/cavrin_core.gds

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds build/mag
	$(MAGIC) $< > build/$*.magic.log 2>&1 || { tail -20 build/$*.magic.log; exit 1; }
	test -s $@

build/gds/cavrin_core.gds: layout/cavrin_core.tcl $(PIECES:%=build/gds/%.gds)
	mkdir -p build/gds build/mag
	$(MAGIC) $< > build/cavrin_core.magic.log 2>&1 || { tail -20 build/cavrin_core.magic.log; exit 1; }
	test -s $@

# Magic's flat extraction of the core and the flattened geometry of each leg's nets,
# then the leg totals and the project's own extracted netlist, which both
# configurations simulate
LEG_NETS := PAD CORE VDDP VSSP VDDC VSSC

extract: build/extract/cavrin_core.spice

build/extract/cavrin_core.magic.spice: build/gds/cavrin_core.gds scripts/extract_core.tcl
	rm -rf build/extract
	mkdir -p build/extract
	$(MAGIC) scripts/extract_core.tcl > build/magic_extract.log 2>&1 || { tail -20 build/magic_extract.log; exit 1; }
	for net in $(LEG_NETS); do test -s build/extract/net_$$net.cif || exit 1; done
	test -s $@

build/extract/legs.txt: build/extract/cavrin_core.magic.spice scripts/leg_totals.tcl
	tclsh scripts/leg_totals.tcl build/extract > $@.new && mv $@.new $@

build/extract/cavrin_core.spice: build/extract/cavrin_core.magic.spice build/extract/legs.txt scripts/core_netlist.tcl
	tclsh scripts/core_netlist.tcl build/extract/cavrin_core.magic.spice build/extract/legs.txt $@

unit:
	tclsh tests/all.tcl

# the real-number model's lint, then its self-checking testbench in Icarus
model-test: build/model/cavrin_tb.vvp
	vvp -n $<

build/model/cavrin_tb.vvp: model/cavrin.sv tests/model/cavrin_tb.sv
	mkdir -p build/model
	verilator --lint-only -Wall model/cavrin.sv
	iverilog -g2012 -Wall -s cavrin_tb -o $@ model/cavrin.sv tests/model/cavrin_tb.sv

perimeter: extract
	tclsh tests/diode_perimeter.tcl netlist/esd_pad_pair.spice netlist/esd_core_pair.spice
	tclsh tests/diode_perimeter.tcl build/extract/cavrin_core.spice

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: extract
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

# outside CI: the powered benches at the corner crossings (the ESD decks are unpowered,
# so a supply crossing does not reach them), and the headroom rows at every 1.62 V
# grid point from the schematic, which reads device operating points
crossings: extract
	signoff sim benches/design.toml sparam noise clamp power system --corner ss_cold_hv,ff_hot_lv,ss_passives_low,ff_passives_high --samples 0 --out build/crossings

HEADROOM_CORNERS := tt,ss_cold,ss_passives_low,ff_passives_high,ff_hot_lv

headroom:
	signoff sim benches/design.toml headroom --schematic --corner $(HEADROOM_CORNERS) --at temp=-40,27,85 --at vdd=1.62 --samples 0 --out build/headroom

# outside CI: the input 1 dB compression point of each range from 2 GHz transients at tt,
# which the model's defaults carry
linearity: extract
	signoff sim benches/design.toml linearity --corner tt --samples 0 --out build/linearity

# the datasheet's curves from one run at tt on the extracted core, then the layout picture;
# signoff sim exits 1 when a row misses (the stretch rows do at tt), and plots.tcl fails on
# any bench output that is missing or garbled
plots: layout extract
	-signoff sim signoff/cavrin.toml sparam noise esd_ps esd_nd --corner tt --samples 0 --out build/plots
	tclsh scripts/plots.tcl build/plots doc
	$(PYTHON_EXE) scripts/layout_png.py build/gds/cavrin_core.gds doc/cavrin_core.png

clean:
	rm -rf build
