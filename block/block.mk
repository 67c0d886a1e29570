FLOW_HOME ?= /opt/orfs/flow
HIGH_SPEED := $(FLOW_HOME)/platforms/sky130hs
HIGH_DENSITY := $(FLOW_HOME)/platforms/sky130hd
PLATFORM_DIR ?= $(BUILD)/platform/ovel_lv
PLATFORM_LEFS ?= $(CELLS:%=build/views/lef/%.lef)
PLATFORM_GDS ?= $(CELLS:%=build/gds/%.gds)
PLATFORM_LIB ?= $(char_views)
PLATFORM_SOURCES := $(addprefix block/platform/,config.mk pdn.tcl tapcell.tcl make_tracks.tcl lef.tcl kit_names.sh) tech/ovel_lv_site.lef
BLOCK_RESULTS := $(BUILD)/block/results/ovel_lv/central/base
INSTANCE_LIMIT := 2000

.PHONY: platform block block_function

platform: $(PLATFORM_DIR)/config.mk

# The platform is built in a folder of its own and moved into place whole,
# so that a failed build leaves no platform. The KLayout technology comes from
# the hd platform, because the hs one names its LEF and DEF layer options in
# a form that KLayout 0.30 ignores, and its GDS then carries the routing on
# unnamed layers such as 5/0 for met1. Its base path is left empty, so that
# KLayout reads ovel_lv.lyp beside the .lyt wherever the platform is copied.
$(PLATFORM_DIR)/config.mk: $(PLATFORM_SOURCES) $(PLATFORM_LEFS) $(PLATFORM_GDS) $(PLATFORM_LIB)
	@rm -rf $(PLATFORM_DIR) $(PLATFORM_DIR).part
	@mkdir -p $(PLATFORM_DIR).part/lef $(PLATFORM_DIR).part/lib $(PLATFORM_DIR).part/gds
	@$(TCLSH) block/platform/lef.tcl tech $(HIGH_SPEED)/lef/sky130_fd_sc_hs.tlef tech/ovel_lv_site.lef > $(PLATFORM_DIR).part/lef/ovel_lv.tlef
	@$(TCLSH) block/platform/lef.tcl cells $(PLATFORM_LEFS) > $(PLATFORM_DIR).part/lef/ovel_lv_merged.lef
	@cp $(PLATFORM_LIB) $(PLATFORM_DIR).part/lib/
	@$(if $(PLATFORM_GDS),cp $(PLATFORM_GDS) $(PLATFORM_DIR).part/gds/)
	@cp $(HIGH_SPEED)/setRC.tcl $(HIGH_SPEED)/rcx_patterns.rules $(PLATFORM_DIR).part/
	@cp $(HIGH_DENSITY)/sky130hd.lyp $(PLATFORM_DIR).part/ovel_lv.lyp
	@sed -e 's|sky130hd\.lyp|ovel_lv.lyp|' -e 's|<base-path>.*</base-path>|<base-path></base-path>|' \
		$(HIGH_DENSITY)/sky130hd.lyt > $(PLATFORM_DIR).part/ovel_lv.lyt
	@cp block/platform/pdn.tcl block/platform/tapcell.tcl block/platform/make_tracks.tcl block/platform/config.mk $(PLATFORM_DIR).part/
	@block/platform/kit_names.sh $(PLATFORM_DIR).part
	@mv $(PLATFORM_DIR).part $(PLATFORM_DIR)

block: $(BLOCK_RESULTS)/6_final.gds

# The flow's own make runs in the block's work folder and stops after the
# final GDS. Its make drc and make lvs are not used. It runs one step at a
# time, because its rules for the .sdc copies race under -j, and each step
# takes NUM_CORES threads of its own.
$(BLOCK_RESULTS)/6_final.gds: $(PLATFORM_DIR)/config.mk $(addprefix block/central/,config.mk compare8.v compare8.sdc keep_buffer.tcl release_buffer.tcl)
	@rm -rf $(BUILD)/block
	@mkdir -p $(BUILD)/block $(BUILD)/logs
	@$(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/central/config.mk DESIGN_HOME=$(CURDIR)/block \
		PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(BUILD)/block FLOW_HOME=$(FLOW_HOME) \
		NUM_CORES=$(JOBS) finish > $(BUILD)/logs/block_central.log 2>&1 \
		|| { tail -n 30 $(BUILD)/logs/block_central.log >&2; exit 1; }
	@$(TCLSH) block/instances.tcl $(BUILD)/block/logs/ovel_lv/central/base/6_report.json $(INSTANCE_LIMIT)

# every input pair of the comparison, on the source netlist or the routed one
block_function: $(BLOCK_RESULTS)/6_final.gds
	@block/central/function.sh $(BLOCK_RESULTS)/6_final.v build/views/verilog/ovel_lv.v
