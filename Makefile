# elkbiquadsizer build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TOOL = bin/elkbiquadsizer
SOURCES = $(wildcard lib/elk/*.tcl) $(TOOL)
LAYOUT_SOURCES = $(wildcard layout/*.tcl) $(wildcard lib/elk/*.tcl)

CELLS = ota_do

all: netlists benches layouts

netlists: $(CELLS:%=build/netlist/%.spice)
benches: $(CELLS:%=build/benches/%_ac.sp) $(CELLS:%=build/benches/%_lin.sp)
layouts: $(CELLS:%=build/layout/%.mag)

build/netlist/%.spice: sized/%.tcl $(SOURCES)
	$(TOOL) netlist $* -o $@

build/benches/%_ac.sp: sized/%.tcl $(SOURCES)
	$(TOOL) bench $* ac -o $@

build/benches/%_lin.sp: sized/%.tcl $(SOURCES)
	$(TOOL) bench $* lin -o $@

# Magic writes the .mag, the .gds and the LEF in one run
build/layout/%.mag: sized/%.tcl $(LAYOUT_SOURCES)
	mkdir -p build/layout build/lef
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl < /dev/null > build/layout/$*.log 2>&1 || (tail -40 build/layout/$*.log; exit 1)
	test -s build/layout/$*.gds && test -s build/lef/$*.lef

test: all
	tclsh tests/all.tcl
	signoff run signoff/biquad_hq.toml

clean:
	rm -rf build

.PHONY: all netlists benches layouts test clean
