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

# run benches/BENCH.sp at CORNER in the target's folder
define bench_ngspice
rm -rf $(@D) && mkdir -p $(@D)
cp benches/spiceinit $(@D)/.spiceinit
printf '.lib %s %s\n' $(bench_model_library) $(bench_section_$2) > $(@D)/corner.spice
$(if $(bench_temperature_$2),printf '.temp %s\n' $(bench_temperature_$2) >> $(@D)/corner.spice)
cd $(@D) && start=$$(date +%s) && \
if $(NGSPICE) -b -D corner=$2 $(abspath benches/$1.sp) > ngspice.log 2>&1; then \
	echo "$1 $2: ngspice $$(($$(date +%s) - start)) s"; \
else \
	rm -f $(@F); echo "$1 $2: ngspice failed, see $(@D)/ngspice.log" >&2; exit 1; \
fi
endef

# write the comparison report, then fail if the comparison failed
define bench_report
{ echo "Written by make $1."; $2; } > $(bench_build)/$1/report; \
status=$$?; cp $(bench_build)/$1/report benches/$1.report; cat benches/$1.report; exit $$status
endef

device_iv_results := $(bench_corners:%=$(bench_build)/device_iv/%/device_iv.csv)

$(device_iv_results): $(bench_build)/device_iv/%/device_iv.csv: benches/device_iv.sp benches/spiceinit benches/benches.mk
	$(call bench_ngspice,device_iv,$*)

device_iv: $(device_iv_results)
	$(call bench_report,device_iv,$(TCLSH) benches/device_check.tcl benches/device_table.csv $(bench_build)/device_iv)

.PHONY: device_iv

.DEFAULT_GOAL := $(bench_default_goal)
