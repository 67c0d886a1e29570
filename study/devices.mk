study_devices_build := $(study_build)/devices
study_devices_models = $(or $(PDK_ROOT),$(error PDK_ROOT is not set))/sky130A/libs.tech/combined/continuous/models_fet.spice
study_devices_results := $(bench_corners:%=$(study_devices_build)/%/devices.csv)

# one ngspice process a corner, every device in it
# A failed run leaves no results and does not stop make, so that the report
# after it names every device that the failure voids.
$(study_devices_results): $(study_devices_build)/%/devices.csv: study/devices.sp $(bench_inputs)
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp benches/spiceinit $(@D)/.spiceinit
	@printf '.lib %s %s\n.temp %s\n' $(bench_model_library) $(bench_section_$*) $(bench_temperature_$*) > $(@D)/corner.spice
	@cd $(@D) && start=$$(date +%s) && \
	if $(NGSPICE) -b -D corner=$* $(abspath study/devices.sp) > ngspice.out 2>&1; then \
		echo "study_devices $*: ngspice $$(($$(date +%s) - start)) s"; \
	else \
		rm -f $(@F); echo "study_devices $*: ngspice failed, see $(@D)/ngspice.out" >&2; \
	fi

# The report reads the bins of both devices from the kit's model file.
study_devices: $(study_devices_results) study/devices.tcl benches/report.tcl
	@$(TCLSH) study/devices.tcl report -deck study/devices.sp -models $(study_devices_models) \
		-corners "$(bench_corners)" -csv study/results/devices.csv -rst doc/sizing_study/devices.rst \
		$(study_devices_build)

.PHONY: study_devices
