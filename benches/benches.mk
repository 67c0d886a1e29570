NGSPICE ?= ngspice
TCLSH ?= tclsh

# Keep the default goal of the Makefile that includes this one.
bench_default_goal := $(.DEFAULT_GOAL)

bench_build := build/benches
bench_model_library = $(or $(PDK_ROOT),$(error PDK_ROOT is not set))/sky130A/libs.tech/combined/sky130.lib.spice
bench_corners := tt_025C_0v50 ss_n40C_0v50

bench_section_tt_025C_0v50 := tt
bench_temperature_tt_025C_0v50 := 25
bench_section_ss_n40C_0v50 := ss
bench_temperature_ss_n40C_0v50 := -40

# The fs run sets its own temperatures.
bench_section_fs := fs

# run benches/BENCH.sp at CORNER in the target's folder, with further ngspice options
define bench_ngspice
@rm -rf $(@D) && mkdir -p $(@D)
@cp benches/spiceinit $(@D)/.spiceinit
@printf '.lib %s %s\n' $(bench_model_library) $(bench_section_$2) > $(@D)/corner.spice
@$(if $(bench_temperature_$2),printf '.temp %s\n' $(bench_temperature_$2) >> $(@D)/corner.spice)
@cd $(@D) && start=$$(date +%s) && \
if $(NGSPICE) -b -D corner=$2 $3 $(abspath benches/$1.sp) > ngspice.out 2>&1; then \
	echo "$1 $2: ngspice $$(($$(date +%s) - start)) s"; \
else \
	rm -f $(@F); echo "$1 $2: ngspice failed, see $(@D)/ngspice.out" >&2; exit 1; \
fi
endef

# show the fresh report of $1 and compare it with the committed one
# A difference fails the target, and a failed bench keeps its own status.
define report_compare
cat $(bench_build)/$1/report; \
$(TCLSH) benches/compare_report.tcl benches/$1.report $(bench_build)/$1/report || [ $$status -ne 0 ] || status=1; \
exit $$status
endef

# write the comparison report, then fail if the comparison failed
define bench_report
@{ echo "Written by make $1."; $(TCLSH) benches/compare_table.tcl -pending signoff/pending -name $1 $2 $(bench_build)/$1; } > $(bench_build)/$1/report; \
status=$$?; $(call report_compare,$1)
endef

bench_inputs := benches/spiceinit benches/benches.mk

# device currents
device_iv_results := $(bench_corners:%=$(bench_build)/device_iv/%/device_iv.csv)

$(device_iv_results): $(bench_build)/device_iv/%/device_iv.csv: benches/device_iv.sp $(bench_inputs)
	$(call bench_ngspice,device_iv,$*)

device_iv: $(device_iv_results)
	$(call bench_report,device_iv,benches/device_table.csv)

# nand3 output level
nand3_pullup_levels_results := $(bench_build)/nand3_pullup_levels/fs/nand3_pullup_levels.csv

$(nand3_pullup_levels_results): benches/nand3_pullup_levels.sp $(bench_inputs)
	$(call bench_ngspice,nand3_pullup_levels,fs)

nand3_pullup_levels: $(nand3_pullup_levels_results)
	$(call bench_report,nand3_pullup_levels,benches/nand3_pullup_levels_table.csv)

# fo4 delay
# Each step is about a twentieth of the fastest stage delay at its corner.
fo4_plan_step_tt_025C_0v50 := 0.4e-9
fo4_plan_step_ss_n40C_0v50 := 5e-9
fo4_plan_results := $(bench_corners:%=$(bench_build)/fo4_plan/%/fo4_plan.csv)

$(fo4_plan_results): $(bench_build)/fo4_plan/%/fo4_plan.csv: benches/fo4_plan.sp $(bench_inputs)
	$(call bench_ngspice,fo4_plan,$*,-D step=$(fo4_plan_step_$*))

fo4_plan: $(fo4_plan_results)
	$(call bench_report,fo4_plan,benches/fo4_plan_table.csv)

# The kit's model library takes seconds to load in every ngspice process,
# which is why each bench steps all its points in one process.
model_load: benches/model_load.sp $(bench_inputs)
	@mkdir -p $(bench_build)/model_load
	@cd $(bench_build)/model_load && printf '.lib %s tt\n' $(bench_model_library) > corner.spice && \
		cp $(CURDIR)/benches/spiceinit .spiceinit && start=$$(date +%s%N) && \
		$(NGSPICE) -b $(CURDIR)/benches/model_load.sp > ngspice.out 2>&1 && \
		echo "model load: $$(( ($$(date +%s%N) - start) / 1000000 )) ms for the combined library, section tt"

# output levels
levels_sections := tt ss ff sf fs
levels_temperatures := -40 25 100

# Each off device in turn has its gate offset by this many standard
# deviations of its threshold toward leakage.
levels_offset := 3

levels_bench = $(TCLSH) benches/levels.tcl
levels_inputs := benches/levels.tcl $(wildcard cells/*/cell.tcl) signoff/ovel_lv.limits.toml $(bench_inputs)
levels_report = $(levels_bench) report -offset $(levels_offset) -sections "$(levels_sections)" \
	-temperatures "$(levels_temperatures)"

# write and run the deck of SECTION on NETLIST in the target's folder, with
# further deck options
# A failed section leaves no results and does not stop make, so that the
# report after it names every cell that the failure voids.
define levels_ngspice
@rm -rf $(@D) && mkdir -p $(@D)
@cp benches/spiceinit $(@D)/.spiceinit
@start=$$(date +%s) && \
if $(levels_bench) deck -section $2 -netlist $(abspath $1) $3 -models $(bench_model_library) \
		-temperatures "$(levels_temperatures)" -offset $(levels_offset) > $(@D)/levels.sp && \
	cd $(@D) && $(NGSPICE) -b levels.sp > ngspice.out 2>&1; then \
	echo "levels $2: ngspice $$(($$(date +%s) - start)) s"; \
else \
	rm -f $(abspath $@); echo "levels $2: failed, see $(@D)" >&2; \
fi
endef

levels_schematic := $(bench_build)/levels/schematic.spice
levels_results := $(levels_sections:%=$(bench_build)/levels/%/levels.csv)

$(levels_schematic): $(wildcard cells/*/*.cdl) $(levels_inputs)
	@mkdir -p $(@D)
	@$(levels_bench) schematic > $@ || { rm -f $@; exit 1; }

$(levels_results): $(bench_build)/levels/%/levels.csv: $(levels_schematic) $(levels_inputs)
	$(call levels_ngspice,$(levels_schematic),$*)

levels: $(levels_results)
	@{ echo "Written by make levels."; $(levels_report) -netlist $(levels_schematic) -judge signoff/pending \
		$(bench_build)/levels; } > $(bench_build)/levels/report; \
	status=$$?; $(call report_compare,levels)

# any netlist into any folder, for the command of signoff's bench levels
ifneq ($(LEVELS_DIR),)
$(if $(LEVELS_NETLIST),,$(error LEVELS_NETLIST is not set))
levels_netlist_results := $(levels_sections:%=$(LEVELS_DIR)/%/levels.csv)

$(levels_netlist_results): $(LEVELS_DIR)/%/levels.csv: $(LEVELS_NETLIST) $(levels_inputs)
	$(call levels_ngspice,$(LEVELS_NETLIST),$*)
endif

# The configuration's bench must name every logic cell of its library.
levels_netlist: $(levels_netlist_results)
	@$(levels_bench) cells -config $(CONFIG) > /dev/null
	@$(levels_report) -netlist $(LEVELS_NETLIST) $(or $(LEVELS_DIR),$(error LEVELS_DIR is not set))

# decks that signoff runs too
# signoff gives such a deck its models and cells. Here run.sp includes the
# corner's models, then any further netlists, then the deck, and the deck
# finds the project's files under $ROOT.
define deck_ngspice
@rm -rf $(@D) && mkdir -p $(@D)
@cp benches/spiceinit $(@D)/.spiceinit
@printf '.lib %s %s\n.temp %s\n' $(bench_model_library) $(bench_section_$2) $(bench_temperature_$2) > $(@D)/corner.spice
@{ printf '* %s at %s\n.include corner.spice\n' $1 $2; \
	for netlist in $(abspath $3) $(abspath benches/$1.sp); do printf '.include %s\n' $$netlist; done; \
	printf '.end\n'; } > $(@D)/run.sp
@cd $(@D) && start=$$(date +%s) && \
if ROOT=$(CURDIR) $(NGSPICE) -b run.sp > ngspice.out 2>&1; then \
	touch finished; echo "$1 $2: ngspice $$(($$(date +%s) - start)) s"; \
else \
	echo "$1 $2: ngspice failed, see $(@D)/ngspice.out" >&2; exit 1; \
fi
endef

# report the figures of BENCH in every corner's folder, judged by the
# specification's rows only where $5 is yes
define deck_report
@{ echo "Written by make $1."; $(TCLSH) benches/spec_report.tcl -limits signoff/ovel_lv.limits.toml \
	-bench $2 -figures "$3" -corners "$4" -judge $5 $(bench_build)/$1; } > $(bench_build)/$1/report; \
status=$$?; $(call report_compare,$1)
endef

deck_inputs := benches/spec_report.tcl signoff/ovel_lv.limits.toml $(bench_inputs)

# the kit's inverter, extracted as signoff extracts it
build/extracted/sky130_fd_sc_hd__inv_1.spice:
	@signoff extract $(CONFIG) sky130_fd_sc_hd__inv_1 > /dev/null

# fo4 delay of the extracted inv_1
fo4_results := $(bench_corners:%=$(bench_build)/fo4/%/finished)

$(fo4_results): $(bench_build)/fo4/%/finished: benches/fo4.sp build/extracted/ovel_lv__inv_1.spice $(bench_inputs)
	$(call deck_ngspice,fo4,$*)

fo4: $(fo4_results) $(deck_inputs)
	$(call deck_report,fo4,fo4,fall_delay_ns rise_delay_ns delay_ns,$(bench_corners),no)

# fo4 stage against the kit's inv_1
# The specification bounds these figures at the typical corner only.
fo4_hd_corners := tt_025C_0v50
fo4_hd_figures := ovel_delay_ns hd_delay_ns speedup ovel_energy_fj hd_energy_fj energy_ratio
fo4_hd_results := $(fo4_hd_corners:%=$(bench_build)/fo4_hd/%/finished)

$(fo4_hd_results): $(bench_build)/fo4_hd/%/finished: benches/fo4_hd.sp \
		build/extracted/ovel_lv__inv_1.spice build/extracted/sky130_fd_sc_hd__inv_1.spice $(bench_inputs)
	$(call deck_ngspice,fo4_hd,$*)

fo4_hd: $(fo4_hd_results) $(deck_inputs)
	$(call deck_report,fo4_hd,fo4_hd,$(fo4_hd_figures),$(fo4_hd_corners),no)

# connection of the tap's ties, not their resistance
# This runs on Magic's own extraction, because signoff's leaves the tap's
# VPB and VNB unconnected (see signoff/pending).
tap_own_netlist := $(bench_build)/tap_own/magic/ovel_lv__tapvpwrvgnd_1.spice
tap_own_results := $(bench_corners:%=$(bench_build)/tap_own/%/finished)

$(tap_own_netlist): build/gds/ovel_lv__tapvpwrvgnd_1.gds benches/tap_extract.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@cd $(@D) && CELL=ovel_lv__tapvpwrvgnd_1 GDS=$(abspath $<) $(MAGIC) $(abspath benches/tap_extract.tcl) > magic.log 2>&1 \
		|| { grep -h '^error' magic.log >&2; exit 1; }

$(tap_own_results): $(bench_build)/tap_own/%/finished: benches/tap.sp $(tap_own_netlist) $(bench_inputs)
	$(call deck_ngspice,tap,$*,$(tap_own_netlist))

tap_own: $(tap_own_results) $(deck_inputs)
	$(call deck_report,tap_own,tap,vpb_ohms vnb_ohms tie_ohms,$(bench_corners),yes)

# fill isolation from Magic's own extraction
# signoff's extraction leaves the fill cell's VPB and VNB unconnected and
# refuses a layout whose ports are shorted, so it cannot show a bridge
# between the fill cell's ports. This target runs bench fill on Magic's own
# extraction, in which joined ports come out as zero-ohm resistors.
fill_own_netlist := $(bench_build)/fill_own/magic/ovel_lv__fill_1.spice
fill_own_results := $(bench_corners:%=$(bench_build)/fill_own/%/finished)

$(fill_own_netlist): build/gds/ovel_lv__fill_1.gds benches/tap_extract.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@cd $(@D) && CELL=ovel_lv__fill_1 GDS=$(abspath $<) $(MAGIC) $(abspath benches/tap_extract.tcl) > magic.log 2>&1 \
		|| { grep -h '^error' magic.log >&2; exit 1; }

$(fill_own_results): $(bench_build)/fill_own/%/finished: benches/fill.sp $(fill_own_netlist) $(bench_inputs)
	$(call deck_ngspice,fill,$*,$(fill_own_netlist))

fill_own: $(fill_own_results) $(deck_inputs)
	$(call deck_report,fill_own,fill,ground_gohm pwell_gohm nwell_gohm power_gohm rail_gohm,$(bench_corners),yes)

benches: model_load device_iv nand3_pullup_levels fo4_plan levels fo4 fo4_hd tap_own fill_own

# copy the fresh reports over the committed ones after a deliberate change
# Every named report is checked before any is copied, so that a missing run
# leaves the committed reports as they were.
REPORTS ?= device_iv nand3_pullup_levels fo4_plan levels fo4 fo4_hd tap_own fill_own

reports:
	@for name in $(REPORTS); do \
		[ -f $(bench_build)/$$name/report ] || { echo "no fresh report $(bench_build)/$$name/report, run make $$name" >&2; exit 1; }; \
	done
	@for name in $(REPORTS); do cp $(bench_build)/$$name/report benches/$$name.report || exit 1; echo "benches/$$name.report"; done

.PHONY: device_iv nand3_pullup_levels fo4_plan model_load levels levels_netlist fo4 fo4_hd tap_own fill_own benches reports

.DEFAULT_GOAL := $(bench_default_goal)
