MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/ovel_lv.toml
BUILD := $(CURDIR)/build

CELLS ?= $(notdir $(wildcard cells/*))
JOBS ?= $(shell nproc)
LAYOUT_SOURCES := layout/stdcell.tcl layout/build.tcl tech/ovel_lv_site.lef block/platform/make_tracks.tcl

.PHONY: all layout lef views extract verilog check signoff test pending
.SECONDEXPANSION:

all: layout lef lib verilog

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

views: lef lib verilog
	@mkdir -p views/lef views/lib views/verilog
	cp build/views/lef/*.lef views/lef/
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/

extract: $(CELLS:%=build/extracted/%.spice)

# the netlist that is characterised and simulated by signoff
build/extracted/%.spice: build/gds/%.gds $(CONFIG)
	@signoff extract $(CONFIG) $* > /dev/null

verilog: build/views/verilog/ovel_lv.v

build/views/verilog/ovel_lv.v: build/views/lib/ovel_lv__tt_025C_0v50.lib char/verilog.tcl char/cells.tcl $(wildcard cells/*/cell.tcl)
	@mkdir -p $(@D)
	@$(TCLSH) char/verilog.tcl $< > $@.part && mv $@.part $@ || { rm -f $@.part; exit 1; }

check:
	@tests/run.sh

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending | sed 's/^/  /'

test:
	@tests/stage.sh check $(MAKE) --no-print-directory check
	@tests/stage.sh build $(MAKE) --no-print-directory -j$(JOBS) layout lef
	@tests/stage.sh characterisation $(MAKE) --no-print-directory -j$(JOBS) model_load lib verilog
	@tests/stage.sh block $(MAKE) --no-print-directory -j$(JOBS) block block_function
	@tests/stage.sh benches $(MAKE) --no-print-directory -j$(JOBS) benches
	@tests/stage.sh signoff signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending
	@cat build/check/summary

include benches/benches.mk
include char/char.mk
include block/block.mk
include study/study.mk
