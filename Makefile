# elkbiquadsizer build

PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TOOL = bin/elkbiquadsizer
SOURCES = $(wildcard lib/elk/*.tcl) $(TOOL)
LAYOUT_SOURCES = $(wildcard layout/*.tcl) $(wildcard lib/elk/*.tcl)

# The kit is found through PDK_ROOT alone. Every recipe that simulates or
# draws starts with need_pdk, which stops make there when the kit is missing,
# so the sizing records, netlists and benches still build without it.
pdk_missing = $(if $(strip $(PDK_ROOT)),$(if $(wildcard $(PDK_ROOT)/$(PDK)),,no $(PDK) under PDK_ROOT ($(PDK_ROOT))),PDK_ROOT is not set: point it at the folder that holds $(PDK))
need_pdk = $(if $(pdk_missing),$(error $(pdk_missing)))

CELLS = ota_do bias_tune
RECORDS = biquad_hq inverse_gaussian5
TABLE_CORNERS = tt ss ff
TABLE_SOURCES = tools/tables.tcl tools/gmid_sweep.sp lib/elk/tables.tcl
TABLES = $(TABLE_CORNERS:%=tests/cases/tables/$(PDK)_%.tbl)
BUILD_TABLES = $(TABLE_CORNERS:%=build/tables/$(PDK)_%.tbl)

all: records build-tables netlists benches layouts

# sizing records: build/sized is held equal to the committed sized/ by signoff
records: $(RECORDS:%=build/sized/%.tcl)

build/sized/inverse_gaussian5.tcl: targets/inverse_gaussian5 $(SOURCES)
	$(TOOL) size targets/inverse_gaussian5 -o $@

build/sized/biquad_hq.tcl: targets/inverse_gaussian5 $(SOURCES)
	$(TOOL) size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq -o $@

sized: records
	cp $(RECORDS:%=build/sized/%.tcl) sized/

# gm/ID tables, one ngspice run per corner
tables: $(TABLES)
build-tables: $(BUILD_TABLES)

$(TABLES) &: $(TABLE_SOURCES)
	$(need_pdk)
	PDK=$(PDK) tclsh tools/tables.tcl -out tests/cases/tables

$(BUILD_TABLES) &: $(TABLE_SOURCES)
	$(need_pdk)
	PDK=$(PDK) tclsh tools/tables.tcl -out build/tables

netlists: $(CELLS:%=build/netlist/%.spice)
benches: build/benches/ota_do_ac.sp build/benches/ota_do_lin.sp \
	build/benches/bias_tune_dc.sp build/benches/bias_tune_start.sp
layouts: $(CELLS:%=build/layout/%.mag)

build/netlist/%.spice: sized/%.tcl $(SOURCES)
	$(TOOL) netlist $* -o $@

# the OTA benches hold the bias cell, and read Itune from its record
build/benches/%_ac.sp: sized/%.tcl sized/bias_tune.tcl $(SOURCES)
	$(TOOL) bench $* ac -o $@

build/benches/%_lin.sp: sized/%.tcl sized/bias_tune.tcl $(SOURCES)
	$(TOOL) bench $* lin -o $@

# the bias cell's benches load it with one ota_do
build/benches/bias_tune_%.sp: sized/bias_tune.tcl sized/ota_do.tcl $(SOURCES)
	$(TOOL) bench bias_tune $* -o $@

# Magic writes the .mag, the .gds and the LEF in one run
build/layout/%.mag: sized/%.tcl $(LAYOUT_SOURCES)
	$(need_pdk)
	mkdir -p build/layout build/lef
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl < /dev/null > build/layout/$*.log 2>&1 || (tail -40 build/layout/$*.log; exit 1)
	test -s build/layout/$*.gds && test -s build/lef/$*.lef

test: all
	$(need_pdk)
	tclsh tests/all.tcl
	signoff run signoff/biquad_hq.toml

clean:
	rm -rf build

.PHONY: all records sized tables build-tables netlists benches layouts test clean
