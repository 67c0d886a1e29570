#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/block
flow_home=${FLOW_HOME:-/opt/orfs/flow}
kit_lef=$flow_home/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0

# run a command and match its exit status and one line of its output
expect() {
    local name=$1 status=$2 pattern=$3 output actual
    shift 3
    output=$("$@" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -Eq -- "$pattern" <<< "$output"; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        echo "  exit $actual: $(head -n 3 <<< "$output")"
        failed=1
    fi
}

lef() {
    tclsh "$root/block/platform/lef.tcl" "$@"
}

# technology LEF
lef tech "$cases/tech.lef" "$cases/site.lef" > "$scratch/tech.lef"
order=$(grep -nE '^(SITE|LAYER|END LIBRARY)' "$scratch/tech.lef" | cut -d: -f2 | tr '\n' ',')
expect block/tech_lef_order 0 '^SITE other,SITE ovel_lv_unit,LAYER nwell,LAYER pwell,LAYER li1,LAYER met1,END LIBRARY,$' echo "$order"
expect block/tech_lef_keeps_kit 0 '^$' diff <(grep -vE 'ovel_lv_unit|well|^ *(CLASS|SYMMETRY|SIZE|TYPE MASTERSLICE|PROPERTY)|^$' "$scratch/tech.lef") \
    <(grep -vE '^ *(CLASS|SIZE)|^$' "$cases/tech.lef")
expect block/tech_lef_kit 0 '^LAYER nwell$' lef tech "$kit_lef" "$root/tech/ovel_lv_site.lef"
expect block/tech_lef_missing_kit 2 '^no file ' lef tech "$scratch/none.lef" "$cases/site.lef"
expect block/tech_lef_missing_site 2 '^no file ' lef tech "$cases/tech.lef" "$scratch/none.lef"
expect block/tech_lef_site_without_size 2 'SITE ovel_lv_unit has no SIZE$' lef tech "$cases/tech.lef" "$cases/site_without_size.lef"
expect block/tech_lef_site_without_end 2 'SITE ovel_lv_unit has no END$' lef tech "$cases/tech.lef" "$cases/site_without_end.lef"
expect block/tech_lef_without_site 2 'not one SITE block$' lef tech "$cases/tech.lef" "$cases/site_without_site.lef"
expect block/tech_lef_kit_has_nwell 2 'already has LAYER nwell$' lef tech "$cases/tech_with_nwell.lef" "$cases/site.lef"
expect block/tech_lef_kit_has_site 2 'already has SITE ovel_lv_unit$' lef tech "$cases/tech_with_site.lef" "$cases/site.lef"
expect block/tech_lef_kit_without_layer 2 'no LAYER$' lef tech "$cases/tech_without_layer.lef" "$cases/site.lef"
expect block/tech_lef_kit_without_end 2 'no END LIBRARY$' lef tech "$cases/tech_without_end.lef" "$cases/site.lef"
expect block/tech_lef_usage 2 '^usage: ' lef tech "$cases/tech.lef"

# merged cell LEF
lef cells "$cases/cell_one.lef" "$cases/cell_two.lef" > "$scratch/cells.lef"
order=$(grep -nE '^(VERSION|MACRO|END)' "$scratch/cells.lef" | cut -d: -f2 | tr '\n' ',')
expect block/cells_lef_order 0 '^VERSION 5.7 ;,MACRO case_one,END case_one,MACRO case_two,END case_two,END LIBRARY,$' echo "$order"
expect block/cells_lef_without_macro 2 'cell_without_macro.lef: no MACRO$' lef cells "$cases/cell_one.lef" "$cases/cell_without_macro.lef"
expect block/cells_lef_without_end 2 'MACRO case_one has no END$' lef cells "$cases/cell_without_end.lef"
expect block/cells_lef_twice 2 'MACRO case_one given twice$' lef cells "$cases/cell_one.lef" "$cases/cell_one.lef"
expect block/cells_lef_missing 2 '^no file ' lef cells "$scratch/none.lef"
expect block/cells_lef_none 2 '^no cell LEF given$' lef cells

# kit cell names in a platform built by the make rule from the committed
# views, without GDS, which only the build makes
platform=$scratch/platform/ovel_lv
expect block/platform_built 0 '^$' make -s -C "$root" platform PLATFORM_DIR="$platform" \
    PLATFORM_LEFS="$(cd "$root" && echo views/lef/*.lef)" PLATFORM_GDS= \
    PLATFORM_LIB="views/lib/ovel_lv__tt_025C_0v50.lib views/lib/ovel_lv__ss_n40C_0v50.lib"
expect block/platform_files 0 '^config.mk lef/ovel_lv.tlef lef/ovel_lv_merged.lef lib/ovel_lv__ss_n40C_0v50.lib lib/ovel_lv__tt_025C_0v50.lib ' \
    bash -c "cd '$platform' && echo config.mk lef/* lib/* make_tracks.tcl"
expect block/platform_without_kit_names 0 '^$' "$root/block/platform/kit_names.sh" "$platform"

# Strap pitch and offset of the power grid by core width and height in
# nanometres, with OpenROAD's commands stubbed out. 28.74 um is the kit's met4
# pitch and a strap's width, 28.80 um the met5 one.
cat > "$scratch/grid.tcl" <<'EOF'
namespace eval ord {
    proc get_db_block {} { return block }
}
proc block {method} { dict get {getDbUnitsPerMicron 1000 getCoreArea core} $method }
proc core {method} { dict get [list dx $::env(CORE_WIDTH) dy $::env(CORE_HEIGHT)] $method }
foreach command {add_global_connection global_connect set_voltage_domain define_pdn_grid add_pdn_connect} {
    proc $command {args} {}
}
proc add_pdn_stripe {args} {
    if {"-followpins" ni $args} {
        set option [lrange $args 2 end]
        lappend ::straps [dict get $option -layer] [dict get $option -pitch] [dict get $option -offset]
    }
}
source $env(PDN_TCL)
puts $straps
EOF
grid() {
    CORE_WIDTH=$1 CORE_HEIGHT=$2 PDN_TCL=$root/block/platform/pdn.tcl tclsh "$scratch/grid.tcl"
}
expect block/pdn_kit_pitch 0 '^met4 27.14 13.57 met5 27.2 13.6$' grid 28740 28800
expect block/pdn_fitted_width 0 '^met4 28.72 7.18 met5 27.2 13.6$' grid 28730 28800
expect block/pdn_fitted_height 0 '^met4 27.14 13.57 met5 28.78 7.195$' grid 28740 28790
expect block/pdn_least_core 0 '^met4 6.4 1.6 met5 6.4 1.6$' grid 6400 6400
expect block/pdn_under_least_width 1 'core of 6.39 by 6.40 um is under the power grid.s least core of 6.40 by 6.40 um' grid 6390 6400
expect block/pdn_under_least_height 1 'core of 6.40 by 6.39 um is under the power grid.s least core of 6.40 by 6.40 um' grid 6400 6390

# The platform's floorplan and power grid steps on a core 14.88 um wide,
# where the kit's pitch would stop pdngen with PDN-0185, and on one under the
# least core. The straps of the first are those of the hand calculation in
# nanometres, a core from 4320 to 19200 across and from 6660 to 16650 up,
# met4 at a pitch of 14880 and an offset of 3720, met5 at 9980 and 2495, each
# strap 1600 wide about its centre, ground first.
floorplan() {
    make -s -j1 --no-print-directory -f "$flow_home/Makefile" DESIGN_CONFIG="$cases/$1.mk" \
        DESIGN_HOME="$cases" PLATFORM_DIR="$platform" \
        WORK_HOME="$scratch/flow" FLOW_HOME="$flow_home" NUM_CORES=1 floorplan
}
cat > "$scratch/straps.tcl" <<'EOF'
read_db $env(ODB)
set block [ord::get_db_block]
set core [$block getCoreArea]
set found {}
foreach net [$block getNets] {
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia]} {
                continue
            }
            switch [[$box getTechLayer] getName] {
                met4 { lappend found "[$net getName] met4 [$box xMin] [$box xMax]" }
                met5 { lappend found "[$net getName] met5 [$box yMin] [$box yMax]" }
            }
        }
    }
}
puts "core [$core xMin] [$core xMax] [$core yMin] [$core yMax], [join [lsort $found] {, }]"
EOF
expect block/pdn_narrow_core 0 'PDN-0001\] Inserting grid' floorplan compare2
expect block/pdn_narrow_straps 0 '^core 4320 19200 6660 16650, VDD met4 14680 16280, VDD met5 13345 14945, VSS met4 7240 8840, VSS met5 8355 9955$' \
    env ODB="$scratch/flow/results/ovel_lv/compare2/base/2_4_floorplan_pdn.odb" openroad -no_init -no_splash -exit "$scratch/straps.tcl"
expect block/pdn_under_least_core 2 'core of 6.24 by 3.33 um is under the power grid.s least core of 6.40 by 6.40 um' floorplan chain4

cp -r "$platform" "$scratch/named"
echo "export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hs__buf_4 A X" >> "$scratch/named/config.mk"
expect block/platform_kit_name_in_text 1 'sky130_fd_sc_ in .*/config.mk$' "$root/block/platform/kit_names.sh" "$scratch/named"
rm -rf "$scratch/named"
cp -r "$platform" "$scratch/named"
printf '\0\6\6sky130_fd_sc_hd__inv_1\0' > "$scratch/named/gds/stray.gds"
expect block/platform_kit_name_in_gds 1 'sky130_fd_sc_ in .*/stray.gds$' "$root/block/platform/kit_names.sh" "$scratch/named"
mkdir -p "$scratch/empty"
expect block/platform_empty 2 'holds no file$' "$root/block/platform/kit_names.sh" "$scratch/empty"
expect block/platform_missing 2 'no platform folder' "$root/block/platform/kit_names.sh" "$scratch/none"

# instance budget
count() {
    tclsh "$root/block/instances.tcl" "$@"
}
expect block/instances_at_limit 0 '^block central: 2000 logic instances, at most 2000 \(11700 in all, less 700 taps, 9000 fillers, 0 end caps, 0 generic physical\)$' \
    count "$cases/instances_2000.json" 2000
expect block/instances_past_limit 1 '2001 logic instances are past the limit of 2000$' count "$cases/instances_2001.json" 2000
# The flow's own report leaves its fill cells out of the total.
expect block/instances_fillers_outside 0 '^block central: 81 logic instances, at most 2000 \(573 in all, less 13 taps, 479 fillers, 0 end caps, 0 generic physical\)$' \
    count "$cases/instances_fillers_outside.json" 2000
expect block/instances_physical 0 '^block central: 61 logic instances, at most 2000 \(3373 in all, less 340 taps, 2950 fillers, 18 end caps, 4 generic physical\)$' \
    count "$cases/instances_physical.json" 2000
expect block/instances_without_taps 2 'no finish__design__instance__count__class:tap_cell$' count "$cases/instances_without_taps.json" 2000
expect block/instances_unbalanced 2 'classes sum to 401 of finish__design__instance__count 410$' count "$cases/instances_unbalanced.json" 2000
expect block/instances_garbled 2 'finish__design__instance__count is 65x$' count "$cases/instances_garbled.json" 2000
expect block/instances_cut_short 2 'not JSON$' count "$cases/instances_cut_short.json" 2000
expect block/instances_missing 2 'no report ' count "$scratch/none.json" 2000
expect block/instances_usage 2 '^instances: usage: ' count "$cases/instances_2000.json"

# function of the source netlist
function=$root/block/central/function.sh
view=$root/views/verilog/ovel_lv.v
expect block/function_source 0 ': 65536 input pairs, 0 wrong$' "$function" "$root/block/central/compare8.v" "$view"
mkdir -p "$scratch/planted"
cp -r "$root/block" "$scratch/planted/"
patch -s -d "$scratch/planted" -p1 < "$cases/compare8_ripple_skips_bit.patch"
expect block/function_planted_ripple 1 ': 65536 input pairs, [1-9][0-9]* wrong$' "$function" "$scratch/planted/block/central/compare8.v" "$view"
head -n 40 "$root/block/central/compare8.v" > "$scratch/cut.v"
expect block/function_cut_short 2 'iverilog failed' "$function" "$scratch/cut.v" "$view"
expect block/function_missing 2 'no file ' "$function" "$scratch/none.v" "$view"

# a platform copied away from the folder that built it
copy=$scratch/copy
mkdir -p "$copy"

# The cells' GDS is built in a copy of the project, because make check runs
# ahead of the library's build and build/ belongs to it.
mkdir -p "$copy/project"
cp -r "$root"/{Makefile,layout,tech,block,cells,benches,char,study} "$copy/project/"
first=$copy/first/ovel_lv
expect platform_copy/platform_built 0 '' make -s -j2 -C "$copy/project" platform PLATFORM_DIR="$first" \
    PLATFORM_LEFS="$(echo "$root"/views/lef/*.lef)" \
    PLATFORM_LIB="$root/views/lib/ovel_lv__tt_025C_0v50.lib $root/views/lib/ovel_lv__ss_n40C_0v50.lib"

# compare2 is routed on the first platform at a utilization of 30, because
# its own 40 stops global placement with GPL-0301 once the ports are buffered.
flow() {
    local platform=$1 work=$2
    shift 2
    make -s -j1 --no-print-directory -f "$flow_home/Makefile" DESIGN_CONFIG="$cases/compare2.mk" \
        DESIGN_HOME="$cases" PLATFORM_DIR="$platform" WORK_HOME="$work" FLOW_HOME="$flow_home" \
        NUM_CORES=2 CORE_UTILIZATION=30 OR_SEED=1 "$@"
}
results=results/ovel_lv/compare2/base
expect platform_copy/routed 0 '' flow "$first" "$copy/flow" "$copy/flow/$results/6_final.def"

# the copy, with nothing left of the first platform
mkdir -p "$copy/second"
cp -r "$first" "$copy/second/"
rm -rf "$copy/first"
second=$copy/second/ovel_lv

# The planted copy's technology keeps the first folder as its base path, as a
# platform built with an absolute base path would.
mkdir -p "$copy/planted"
cp -r "$second" "$copy/planted/"
planted=$copy/planted/ovel_lv
sed -i "s|<base-path>.*</base-path>|<base-path>$first/</base-path>|" "$planted/ovel_lv.lyt"
cp -r "$copy/flow" "$copy/planted_flow"

# GDS step from each copy
expect platform_copy/gds_step 0 '' flow "$second" "$copy/flow" do-gds
expect platform_copy/planted_gds_step 0 '' flow "$planted" "$copy/planted_flow" do-gds

# the merged GDS without the cells' layout
klayout -zz -rd design_name=compare2 -rd in_def="$copy/flow/$results/6_final.def" -rd in_files= -rd seal_file= \
    -rd out_file="$copy/without_cells.gds" -rd layer_map= \
    -rd tech_file="$copy/flow/objects/ovel_lv/compare2/base/klayout.lyt" \
    -r "$flow_home/util/def2stream.py" > /dev/null 2>&1

# The technology must take its files from the platform it is in, and the
# merged GDS must hold every cell of the netlist with its own met1 shapes, on
# the kit's 68/20. The flow's GDS step does not read the base path, so the
# planted copy writes the same GDS and only the technology tells it apart.
cat > "$copy/check.py" <<'EOF'
import os
import sys
import pya

problems = []

technology = pya.Technology()
technology.load(lyt)
base = os.path.realpath(technology.base_path())
if base != os.path.realpath(platform):
    problems.append(f"technology base path {base} is not the platform folder {platform}")
properties = technology.eff_layer_properties_file()
if not os.path.isfile(properties):
    problems.append(f"no layer properties {properties}")

layout = pya.Layout()
layout.read(gds)
tops = [cell.name for cell in layout.top_cells()]
if tops != [design]:
    problems.append(f"top cells {tops}, not {design}")
met1 = layout.find_layer(68, 20)
found = {cell.name: cell for cell in layout.each_cell() if cell.name.startswith("ovel_lv__")}
for name in cells.split():
    if name not in found:
        problems.append(f"no cell {name}")
for name, cell in sorted(found.items()):
    if cell.is_empty() or met1 is None or cell.shapes(met1).is_empty():
        problems.append(f"cell {name} has no met1")

for problem in problems:
    print(problem)
if problems:
    sys.exit(1)
print(f"{design}: {len(found)} ovel_lv cells, each with met1, technology in {platform}")
EOF
netlist_cells=$(grep -oE '^ *ovel_lv__[a-z0-9_]+' "$cases/compare2.v" | sort -u | tr -d ' ' | tr '\n' ' ')
check() {
    klayout -b -rd lyt="$1/ovel_lv.lyt" -rd platform="$1" -rd gds="$2" -rd design=compare2 \
        -rd cells="$netlist_cells" -r "$copy/check.py"
}
expect platform_copy/gds_from_copy 0 '^compare2: [0-9]+ ovel_lv cells, each with met1, technology in ' \
    check "$second" "$copy/flow/$results/6_final.gds"
expect platform_copy/planted_base_path 1 "^technology base path .*/first/ovel_lv is not the platform folder" \
    check "$planted" "$copy/planted_flow/$results/6_final.gds"
expect platform_copy/without_cells 1 '^cell ovel_lv__inv_1 has no met1$' check "$second" "$copy/without_cells.gds"
expect platform_copy/gds_missing 1 'Unable to open file' check "$second" "$copy/none.gds"

exit $failed
