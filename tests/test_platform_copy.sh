#!/bin/bash
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/block
flow_home=${FLOW_HOME:-/opt/orfs/flow}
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

# The cells' GDS is built in a copy of the project, because make check runs
# ahead of the library's build and build/ belongs to it.
mkdir -p "$scratch/project"
cp -r "$root"/{Makefile,layout,tech,block,cells,benches,char,study} "$scratch/project/"
first=$scratch/first/ovel_lv
expect platform_copy/platform_built 0 '' make -s -j2 -C "$scratch/project" platform PLATFORM_DIR="$first" \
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
expect platform_copy/routed 0 '' flow "$first" "$scratch/flow" "$scratch/flow/$results/6_final.def"

# the copy, with nothing left of the first platform
mkdir -p "$scratch/second"
cp -r "$first" "$scratch/second/"
rm -rf "$scratch/first"
second=$scratch/second/ovel_lv

# The planted copy's technology keeps the first folder as its base path, as a
# platform built with an absolute base path would.
mkdir -p "$scratch/planted"
cp -r "$second" "$scratch/planted/"
planted=$scratch/planted/ovel_lv
sed -i "s|<base-path>.*</base-path>|<base-path>$first/</base-path>|" "$planted/ovel_lv.lyt"
cp -r "$scratch/flow" "$scratch/planted_flow"

# GDS step from each copy
expect platform_copy/gds_step 0 '' flow "$second" "$scratch/flow" do-gds
expect platform_copy/planted_gds_step 0 '' flow "$planted" "$scratch/planted_flow" do-gds

# the merged GDS without the cells' layout
klayout -zz -rd design_name=compare2 -rd in_def="$scratch/flow/$results/6_final.def" -rd in_files= -rd seal_file= \
    -rd out_file="$scratch/without_cells.gds" -rd layer_map= \
    -rd tech_file="$scratch/flow/objects/ovel_lv/compare2/base/klayout.lyt" \
    -r "$flow_home/util/def2stream.py" > /dev/null 2>&1

# The technology must take its files from the platform it is in, and the
# merged GDS must hold every cell of the netlist with its own met1 shapes, on
# the kit's 68/20. The flow's GDS step does not read the base path, so the
# planted copy writes the same GDS and only the technology tells it apart.
cat > "$scratch/check.py" <<'EOF'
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
        -rd cells="$netlist_cells" -r "$scratch/check.py"
}
expect platform_copy/gds_from_copy 0 '^compare2: [0-9]+ ovel_lv cells, each with met1, technology in ' \
    check "$second" "$scratch/flow/$results/6_final.gds"
expect platform_copy/planted_base_path 1 "^technology base path .*/first/ovel_lv is not the platform folder" \
    check "$planted" "$scratch/planted_flow/$results/6_final.gds"
expect platform_copy/without_cells 1 '^cell ovel_lv__inv_1 has no met1$' check "$second" "$scratch/without_cells.gds"
expect platform_copy/gds_missing 1 'Unable to open file' check "$second" "$scratch/none.gds"

exit $failed
