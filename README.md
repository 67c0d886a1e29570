# ovel_lv

ovel_lv is a static CMOS standard-cell library for SKY130 that runs from a 0.5 V supply. Cells sit on rows 3.33 um high built from the library's own site, ovel_lv_unit (0.48 um), with met1 tracks on a 0.37 um pitch. Every cell is painted and labelled by a Magic Tcl program in cells/CELL/CELL.tcl, on shared procedures in layout/stdcell.tcl. The transistors are the kit's nfet_01v8_lvt and pfet_01v8_lvt. Every figure holds at 0.5 V. No supply tolerance is characterised, and with the supply 10% low a static output at fs 100 C is past the 10% level bound. The levels bench runs at 0.5 V only.

## Cells

| cell | function | width (sites) | devices |
|---|---|---|---|
| ovel_lv__inv_1 | Y = !A | 3 | n 2 in two strips under one gate; p 1 |
| ovel_lv__inv_2 | Y = !A | 4 | n 4 in two strips under two gates; p 2 in two strips under one gate |
| ovel_lv__buf_2 | X = A | 6 | inv_1's devices, then inv_2's |
| ovel_lv__nand2_1 | Y = !(A & B) | 5 | n 2 chains of A, B, one in each strip; p 1 each |
| ovel_lv__nand3_1 | Y = !(A & B & C) | 9 | n 3 chains of A, B, C, two in the lower strip and one in the upper; p 1 each |
| ovel_lv__nor2_1 | Y = !(A \| B) | 5 | n 1 each; p 2 chains of A, B, one in each strip |
| ovel_lv__nor3_1 | Y = !(A \| B \| C) | 7 | n 1 each; p 2 chains of A, B, C, one in each strip |
| ovel_lv__oai21_1 | Y = !((A1 \| A2) & B1) | 7 | n 4 chains, two of A1, B1 and two of A2, B1; p 1 for B1 and a chain of A1, A2 |
| ovel_lv__aoi21_1 | Y = !((A1 & A2) \| B1) | 8 | n 2 chains of A1, A2, one in each strip, and 1 of B1; p chains A1, B1 and A2, B1, one in each strip |
| ovel_lv__tapvpwrvgnd_1 | well and substrate tie | 1 | |
| ovel_lv__fill_1 | filler | 1 | |

Fingers are 0.42 um wide. Every n-channel device is nfet_01v8_lvt at L = 0.35 um. The p-channel devices are pfet_01v8_lvt at the length that the sizing study's level rule gives each cell, 0.45 um in inv_2 and in buf_2's output stage, 0.48 um in inv_1 and in buf_2's input stage, 0.60 um in nand2_1, nor2_1, nor3_1, aoi21_1 and oai21_1 and 0.65 um in nand3_1. Every cell has the supply ports VPWR, VGND, VPB and VNB. The sizing study gives the reasons for the sizes, the output levels and the areas beside the kit's high-speed cells.

## Using the library

A flow reads the library as it reads the kit's own. The technology LEF is built with the platform, and the GDS with the layout, since neither is committed.

| view | path | made by |
|---|---|---|
| technology LEF, with the site ovel_lv_unit and the nwell and pwell layers of the VPB and VNB pins | build/platform/ovel_lv/lef/ovel_lv.tlef | `make platform` |
| site alone | tech/ovel_lv_site.lef | source |
| cell LEF | views/lef/CELL.lef, or all cells in build/platform/ovel_lv/lef/ovel_lv_merged.lef | committed, `make lef` |
| Liberty | views/lib/ovel_lv__tt_025C_0v50.lib and views/lib/ovel_lv__ss_n40C_0v50.lib | committed, `make lib` |
| Verilog | views/verilog/ovel_lv.v | committed, `make verilog` |
| GDS | build/gds/CELL.gds | `make layout` |
| routing tracks | block/platform/make_tracks.tcl | source |

Rows must start at a multiple of 0.37 um in y, on a horizontal met1 track line, so that every pin holds a track crossing (Cell template, section Pins). The tap ovel_lv__tapvpwrvgnd_1 ties the wells and is placed at most 14 um apart. The platform's power grid serves a core of at least 6.40 by 6.40 um and stops with a message naming that least core below it (Routed block, section Power grid).

The flow sizes the core from the netlist alone, and global placement then puts an ovel_lv__buf_2 on every port, so a netlist of a few cells can overfill its core at the central block's CORE_UTILIZATION of 30. A six-cell netlist from RTL, run outside the project, stopped in global placement with GPL-0301 at 40 and at 30 and routed at 15. The project's own small case, the eleven-cell netlist tests/cases/block/compare2.v with six port buffers, stopped with GPL-0301 at 40, where the buffers took the placement's utilization from 63% to 111%, and routed without violations at 35, 30, 20, 15 and 10 (OR_SEED 42, commit 3546c7e). Start such a block at 15 or less.

Two corners have Liberty, tt_025C_0v50 for typical timing and ss_n40C_0v50 for setup. No Liberty covers the skewed sections. At sf -40 C every logic cell has arcs slower than the ss_n40C_0v50 Liberty gives, most on rising outputs, and at fs -40 C some falling arcs are too, so setup signed off on it does not hold for skewed silicon. The project runs no timing bench at sf or fs. There is no fast corner for hold analysis yet. ovel_lv__buf_2 is the platform's buffer and ABC driver, so Yosys maps RTL onto the library with its default `abc -liberty` script, and the flow's repair steps buffer ports and nets. No tie cell is drawn yet, so the flow cannot repair tie fanout. ovel_lv__fill_1 fills every gap in a row. The Verilog view reads in Yosys with or without `-specify`, and in Icarus with `-gspecify`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the library: the layout (build/mag, build/gds), LEF (build/views/lef), Liberty at both corners (build/views/lib) and Verilog (build/views/verilog) of every cell |
| `make test` | runs the project's tests, builds the library, routes the central block, runs the whole sign-off and prints signoff/pending |

Other targets:

| target | what it does |
|---|---|
| `make layout CELLS="..."`, `make lef`, `make lib`, `make verilog` | one step of the build, where `make lib` is the characteriser described in Characterisation |
| `make extract` | the extracted netlists of `signoff extract` |
| `make views` | copies the built views over the committed ones in views/ after a deliberate change |
| `make check` | the tests alone |
| `make benches` | every ngspice bench below |
| `make model_load` | the time ngspice takes to load the kit's combined model library |
| `make device_iv`, `make nand3_pullup_levels`, `make fo4_plan` | the kit's devices at the schematic level against the tables of the ovel_lv architecture, section Devices and corners |
| `make levels` | the static level of every output of every logic cell, and of every node inside it that drives a gate, at the kit's five sections and three temperatures, nominal and with each off device in turn 3 sigma of the kit's threshold mismatch toward leakage |
| `make fo4`, `make fo4_hd` | the FO4 stage of the extracted inv_1, alone and beside the kit's sky130_fd_sc_hd__inv_1 |
| `make tap_own` | whether the tap's ties connect, in Magic's own extraction |
| `make reports`, `make reports REPORTS="..."` | copies the fresh bench reports in build/benches over the committed ones in benches/ after a deliberate change, all of them or those named |
| `make study` | the sizing study's devices, unit inverter, pull-up length search, fanout-4 stage of every cell and Elmore estimates of the NAND3 (`make study_devices`, `make study_inverters`, `make study_pullup_length`, `make study_sizing`, `make study_elmore`), which rewrite study/results and the tables of doc/sizing_study.rst and are not run by `make test` |
| `make platform`, `make block`, `make block_function` | the library's OpenROAD platform and the routed block, described in Routed block |
| `make signoff` | the whole sign-off |

### Bench reports

The reports of device_iv, nand3_pullup_levels, fo4_plan, levels, fo4, fo4_hd, tap_own and fill_own are committed as benches/NAME.report, each written by `make NAME` and headed by that command. A bench target writes its fresh report to build/benches/NAME/report, never to the committed file, and then compares the two. The target fails when the reports differ in line count or in any word, except that a number may differ by one unit of its last digit as printed in the committed report, and a bench that fails its own judgement still fails. CI runs every bench in `make test`, so each committed report is compared with a fresh run. The fresh report stays in build/benches when the comparison fails, and after a deliberate change `make reports` copies it over the committed one.

## Sign-off

The library is judged by `signoff`, a sign-off tool that the project needs and does not contain. `make signoff` runs `signoff run signoff/ovel_lv.toml`. Only a run whose last line is SIGNOFF PASS signs a release off. A run that ends SIGNOFF OPEN has failed only in items listed in signoff/pending, each with its reason, and no release is cut while that list holds a row.

signoff/ovel_lv.limits.toml is the specification's part of the configuration. It is locked and kept equal to the project's master copy, which `signoff run` compares on every run.

## Requirements

| tool | used for |
|---|---|
| the sky130A kit under `$PDK_ROOT` (default /opt/pdk) | Magic technology, device models, DRC deck |
| Magic 8.3 | layout, LEF |
| Netgen, KLayout | used by `signoff` for LVS and DRC |
| ngspice 45 | characterisation and benches |
| OpenROAD flow scripts in `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD, Yosys and KLayout | the routed block |
| Icarus Verilog | the routed block's function |
| signoff | the sign-off |
| GNU make, bash, Tcl 8.6 | build and tests |

.ci/run installs what Debian provides of these and runs `make test`.

## Files

| path | contents |
|---|---|
| cells/CELL/ | layout program CELL.tcl, schematic CELL.cdl, cell description cell.tcl |
| layout/ | shared Magic procedures and the build and LEF drivers |
| char/ | the characteriser and the Liberty and Verilog writers |
| tech/ | site LEF |
| block/ | the OpenROAD platform's sources in block/platform, the central block in block/central, and their make rules |
| views/ | committed LEF, Liberty and Verilog views, equal to the built ones |
| benches/ | ngspice benches |
| study/ | the sizing study's benches and scripts, its study cells in study/cells and its results in study/results |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | the project's tests, with its own inputs in tests/cases, others' in tests/fixtures and the planted faults of sign-off in tests/faults |
| doc/ | cell template, characterisation, routed block, sizing study and design review |
