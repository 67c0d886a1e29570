MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/ovel_lv.toml
BUILD := $(CURDIR)/build

CELLS ?= $(notdir $(wildcard cells/*))
JOBS ?= $(shell nproc)
LAYOUT_SOURCES := layout/stdcell.tcl layout/build.tcl tech/ovel_lv_site.lef tech/tracks.tcl

.PHONY: all layout lef views extract check signoff test pending
.SECONDEXPANSION:

all: layout lef

layout: $(CELLS:%=build/gds/%.gds)

# one Magic process a cell, each in its own run folder
build/gds/%.gds: $$(wildcard cells/%/*) $(LAYOUT_SOURCES)
	@mkdir -p build/run/layout/$* build/logs
	@cd build/run/layout/$* && CELL=$* OUT=$(BUILD) $(MAGIC) $(CURDIR)/layout/build.tcl \
		> $(BUILD)/logs/layout_$*.log 2>&1 || { grep -h '^error' $(BUILD)/logs/layout_$*.log >&2; exit 1; }
	@grep -h 'Magic DRC errors' build/logs/layout_$*.log

lef: $(CELLS:%=build/views/lef/%.lef)

build/views/lef/%.lef: build/gds/%.gds layout/lef.tcl layout/lef_pins.tcl
	@mkdir -p build/run/lef/$* build/logs
	@cd build/run/lef/$* && CELL=$* OUT=$(BUILD) $(MAGIC) $(CURDIR)/layout/lef.tcl \
		> $(BUILD)/logs/lef_$*.log 2>&1 || { grep -h '^error' $(BUILD)/logs/lef_$*.log >&2; exit 1; }

views: lef
	@mkdir -p views/lef
	cp build/views/lef/*.lef views/lef/

extract: layout
	signoff extract $(CONFIG)

check:
	@tests/run.sh

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending | sed 's/^/  /'

test:
	@tests/stage.sh check $(MAKE) --no-print-directory check
	@tests/stage.sh build $(MAKE) --no-print-directory -j$(JOBS) all
	@tests/stage.sh benches $(MAKE) --no-print-directory -j$(JOBS) benches
	@tests/stage.sh signoff signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending
	@cat build/check/summary

include benches/benches.mk
