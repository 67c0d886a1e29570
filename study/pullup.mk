pullup_build := $(study_build)/pullup
pullup_lengths := 0.45 0.48 0.52 0.60 0.65 0.70 0.75
pullup_series_length := 0.5
pullup = $(TCLSH) study/pullup.tcl
pullup_inputs := study/pullup.tcl study/bins.tcl study/schematic.tcl study/tables.tcl $(levels_inputs)
pullup_levels = -sections "$(levels_sections)" -temperatures "$(levels_temperatures)" -offset $(levels_offset)

# schematic variants, one run a pull-up length
# The operating point's time grows faster than the deck. In the search's
# first runs, a trial deck of a quarter of the variants took 117 s for one
# temperature, while a deck of one length, a seventh of them, took about
# 75 s for all three. A deck of one length now holds a variant for each
# stage and arrangement, eighteen in all, and takes 260 to 370 s.
define pullup_length
$(pullup_build)/schematic/$1/variants.csv: $(wildcard cells/*/*.cdl) $(pullup_inputs)
	@mkdir -p $$(@D)
	@$(pullup) variants -out $$(@D) -lengths $1 -series_length $(pullup_series_length)

$(pullup_build)/schematic/$1/netlist.spice: $(pullup_build)/schematic/$1/variants.csv
	@$(levels_bench) schematic -cells $$(@D)/cells > $$@ || { rm -f $$@; exit 1; }
endef
$(foreach length,$(pullup_lengths),$(eval $(call pullup_length,$(length))))

# the drawn cells as extracted
$(pullup_build)/extracted/variants.csv: $(wildcard cells/*/*.cdl) $(pullup_inputs)
	@mkdir -p $(@D)
	@$(pullup) drawn -out $(@D)

$(pullup_build)/extracted/netlist.spice: $(pullup_build)/extracted/variants.csv \
		$(patsubst cells/%/cell.tcl,build/extracted/%.spice,$(shell grep -l 'kind logic' cells/*/cell.tcl))
	@cat $(filter %.spice,$^) > $@

# levels of both, nominal and with the offset
define pullup_run
pullup_$1_results := $(levels_sections:%=$(pullup_build)/$1/%/levels.csv)

$$(pullup_$1_results): $(pullup_build)/$1/%/levels.csv: $(pullup_build)/$1/netlist.spice $(pullup_inputs)
	$$(call levels_ngspice,$(pullup_build)/$1/netlist.spice,$$*,-cells $(pullup_build)/$1/cells)

$(pullup_build)/$1/figures.csv: $$(pullup_$1_results)
	@$(pullup) collect -out $(pullup_build)/$1 -results $(pullup_build)/$1 -netlist $(pullup_build)/$1/netlist.spice \
		$(pullup_levels) -figures $$@
endef
$(foreach run,$(pullup_lengths:%=schematic/%) extracted,$(eval $(call pullup_run,$(run))))

# Every length's variants and figures make one table for the rule.
pullup_schematic_runs := $(pullup_lengths:%=$(pullup_build)/schematic/%)

$(pullup_build)/schematic/variants.csv $(pullup_build)/schematic/figures.csv: $(pullup_build)/schematic/%.csv: \
		$(pullup_schematic_runs:%=%/figures.csv)
	@{ head -n 1 $(firstword $(pullup_schematic_runs))/$*.csv; \
		for run in $(pullup_schematic_runs); do tail -n +2 $$run/$*.csv; done; } > $@

# the rule's length for each cell and arrangement
study_pullup_length: $(pullup_build)/schematic/variants.csv $(pullup_build)/schematic/figures.csv \
		$(pullup_build)/extracted/figures.csv
	@mkdir -p study/results doc/sizing_study
	@$(pullup) pick -variants $(pullup_build)/schematic/variants.csv -figures $(pullup_build)/schematic/figures.csv \
		-drawn_variants $(pullup_build)/extracted/variants.csv -drawn_figures $(pullup_build)/extracted/figures.csv \
		-models $(study_devices_models) -levels_out study/results/pullup_levels.csv \
		-rule_out study/results/pullup_length.csv -rst doc/sizing_study/pullup_length.rst
	@tail -n +2 study/results/pullup_length.csv | column -s, -t

.PHONY: study_pullup_length
