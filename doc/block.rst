Routed block
============

The library is placed and routed as a block of OpenROAD flow scripts on a
platform of its own, and ``signoff`` judges the result in its check routed:
the block must use every row cell as now drawn and pass DRC and LVS.

Platform
--------

``make platform`` builds the platform in build/platform/ovel_lv from the
sources in block/platform/ and the built views. Nothing of it is committed.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Built file
     - Source
   * - config.mk
     - block/platform/config.mk, written for this library
   * - lef/ovel_lv.tlef
     - the kit's sky130_fd_sc_hs.tlef from the flow's sky130hs platform,
       with the site of tech/ovel_lv_site.lef and nwell and pwell
       masterslice layers for the VPB and VNB pins, by
       block/platform/lef.tcl
   * - lef/ovel_lv_merged.lef
     - the cells' LEF views under one header, by block/platform/lef.tcl
   * - lib/
     - the Liberty of both corners
   * - gds/
     - the cells' GDS
   * - pdn.tcl, tapcell.tcl, make_tracks.tcl
     - block/platform/
   * - setRC.tcl, rcx_patterns.rules
     - the sky130hs platform
   * - ovel_lv.lyt, ovel_lv.lyp
     - the sky130hd platform's KLayout technology, renamed

The KLayout technology comes from the hd platform. The hs platform's file
names its LEF and DEF options in a form that KLayout 0.30 no longer reads, so
the merged GDS carried the routing on unnamed layers (met1 on 5/0), and
signoff's LVS of the block found its ports unconnected.

The technology's base path is empty, so KLayout takes ovel_lv.lyp from the
folder that holds ovel_lv.lyt, wherever the platform is copied. The flow's
GDS step reads neither the base path nor the layer properties, and
tests/test_block.sh runs that step from a copy whose first folder is
gone. The flow's klayout_ targets load the flow's own copy of the technology
from the block's objects folder, which holds no ovel_lv.lyp, so they find no
layer properties.

The platform names no kit cell. It has no adder, latch or clock-gate map.
Its tap is ovel_lv__tapvpwrvgnd_1, which tapcell.tcl places at a distance
of 14 um in a checkerboard. In the central block every other row holds taps
13.92 um apart, and the rows between hold them at the midpoints. Its buffer
and ABC driver is ovel_lv__buf_2, its tie ovel_lv__conb_1 and its filler
ovel_lv__fill_1. The tie is not drawn yet.
The last step of ``make platform`` is block/platform/kit_names.sh, which
fails the build if any file of the platform, GDS included, holds the string
``sky130_fd_sc_``. The tracks follow Cell template, section Pins.

Power grid
----------

The power grid puts the rails on the cells' met1 and one VSS and one VDD
strap, each 1.6 um wide, in every pitch of met4 and met5. The straps take the
pitches of the kit's sky130hd platform where the core is wide and high enough.
pdngen stops with PDN-0185 when a pair of straps does not fit in the core, and
a pair needs the pitch and a strap's width. On a narrower or lower core,
block/platform/pdn.tcl sets the pitch to the core's span, rounded down to
0.02 um, and puts one pair at a quarter and three quarters of it.

.. list-table::
   :header-rows: 1
   :widths: 15 35 25 25

   * - Layer
     - Core span
     - Pitch
     - Offset
   * - met1
     - any
     - the rows, a rail on each row edge
     - none
   * - met4
     - width of 28.74 um or more
     - 27.14 um
     - 13.57 um
   * - met4
     - width from 6.40 to 28.74 um
     - the width
     - a quarter of the pitch
   * - met5
     - height of 28.80 um or more
     - 27.20 um
     - 13.60 um
   * - met5
     - height from 6.40 to 28.80 um
     - the height
     - a quarter of the pitch

Offsets run from the core's lower left corner to the centre of the first
strap, which is VSS. The central block's core, 40.32 by 36.63 um, takes the
kit's pitches.

The least core is 6.40 by 6.40 um, 14 sites by two rows. Below it a pair no
longer fits, and met5's straps would stand closer than its 1.6 um spacing
rule. The power grid step checks the core before pdngen runs and stops with
"core of W by H um is under the power grid's least core of 6.40 by 6.40 um".
Such a block needs a lower CORE_UTILIZATION or a CORE_AREA of its own.

The block tests run the platform's floorplan and power grid steps on two
netlists of tests/cases/block/. compare2, eleven cells at 40% utilization,
gets a core of 14.88 by 9.99 um, and its straps stand where the hand
calculation puts them. chain4, four inverters, gets a core of 6.24 by
3.33 um and stops at the check. Neither is routed.

Central block
-------------

The first block, compare8, compares two unsigned 8-bit numbers and drives
three outputs, gt, eq and lt. It is the structural netlist
block/central/compare8.v, drawn from the four central logic cells and from
inv_2, nand2_1, buf_2, nor3_1 and oai21_1, each on logic that reaches a
port, so that the routed block uses every row cell.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Cells
   * - each bit
     - inv_1 on a, nor2_1 for a & ~b, nor2_1 and aoi21_1 for a ^ b on bits
       0 to 6, and inv_1 for a == b on bits 1 to 6; bit 7 forms a == b as
       an oai21_1 on a, b and a nand2_1 of them
   * - greater ripple
     - one aoi21_1 and one inverter for each of bits 1 to 7, from bit 0
       upward, the inverter of bit 7 an inv_2 that drives gt
   * - equality
     - one nor2_1 on bits 0 and 1, one nor3_1 on bits 2 to 4, one nand3_1
       on them and on a == b of bit 5, one nand2_1 on bits 6 and 7, and one
       nor2_1
   * - less
     - one nor2_1 on gt and eq, and a buf_2, less_driver, that drives lt

block/central/compare8.sdc times the ports against a virtual clock, and the
flow times every step at both corners. The slow corner sets the period. The
settings of block/central/config.mk each carry their reason.

With buf_2 drawn, the flow runs its own buffering and repair steps. Global
placement buffers the ports and places by timing. Floorplan, clock tree
synthesis and global route run repair_timing, and resize and global route
run repair_design. Clock tree synthesis finds no clock net, because the
clock is virtual, and leaves the block as it was. Until conb_1 is drawn,
the block skips repair_tie_fanout, as the netlist holds no constant. The
platform's filler, ovel_lv__fill_1, fills every gap in a row, so that the
n-well stays whole, and the taps come from tapcell alone.

Global placement's remove_buffers deletes every buffer of the netlist before
it buffers the ports, so block/central/keep_buffer.tcl sets less_driver
dont_touch before floorplan. OpenROAD's global_connect skips a dont_touch
instance, and the buffer's supply pins would stay open, which signoff's LVS
of the block finds. The hooks of the power grid step therefore release the
buffer (block/central/release_buffer.tcl) while pdngen connects the
supplies, and set it again after. Port buffering leaves lt to less_driver,
since its driver is dont_touch (RSZ-0084).

The flow's repairs in the run of the Results section were these, from its
logs in build/block/logs/ovel_lv/central/base/.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Step
     - Command
     - Result
   * - floorplan
     - repair_timing, setup only, with unbuffer, size-up and swap moves
     - no setup violation (RSZ-0098)
   * - global placement
     - remove_buffers
     - 0 buffers removed (RSZ-0026)
   * - global placement
     - buffer_ports
     - 16 input and 2 output buffers (RSZ-0027, RSZ-0028)
   * - global placement
     - repair_design in each of the two timing-driven iterations
     - 2 buffers, place20 and place21
   * - resize
     - repair_design
     - nothing to repair
   * - clock tree synthesis
     - repair_timing
     - no setup or hold violation (RSZ-0098, RSZ-0033)
   * - global route
     - repair_design
     - nothing to repair
   * - global route
     - repair_timing
     - two endpoints late at ss -40 C, lt the worst by 1215 ns, not
       repaired (RSZ-0062), block unchanged

repair_timing after global route times the block on global route's wires,
1,072 um against 689 um after detailed route, and so finds lt late at the
slow corner. It keeps none of its trial moves. The routed block, timed on
its extracted wires, meets the period with 2,576 ns to spare.

``make block`` runs the flow from the netlist to the final GDS in
build/block/ and counts its logic instances, which must stay at most 2,000.
The count is the total of the flow's final report less its taps, fillers,
end caps and generic physical cells, which are Liberty cells without pins.
block/instances.tcl prints each of these beside the count, and fails when the
report has no tap count or when its classes do not add up to the total,
with or without the fillers, which the flow's total leaves out. The central
block's run prints

.. code-block:: text

   block central: 79 logic instances, at most 2000 (567 in all, less 13 taps, 475 fillers, 0 end caps, 0 generic physical)

``make block_function`` runs all 65,536 input pairs through the routed
netlist on the library's Verilog view.

Synthesis from RTL
------------------

tests/test_rtl.sh maps a behavioural 8-bit comparison, gt, eq and lt of a
and b in tests/cases/rtl/compare8.v, onto the built tt Liberty with Yosys's
``synth`` and ``abc -liberty`` on ABC's default script, and runs all 65,536
input pairs of the mapped netlist against the behavioural one in Icarus on
the library's Verilog view. The test asks make for the Liberty and the
Verilog view, so that a missing one is built first. ABC needs a buffer in
the Liberty. On a copy without buf_2 it stops with "ABC failed with status
B", which the test also checks. In the test's run the mapped netlist holds
47 cells, 18 nand2_1, 12 nor2_1, 11 inv_1, 3 aoi21_1 and 3 nand3_1, and ABC
chose no buf_2.

Results
-------

These figures are from the block stage of ``make test`` in ``.ci/run`` on a
clean clone of main at commit 34b3c02, held to two cores by taskset, and
from the flow's
reports in build/block/reports/ovel_lv/central/base/. ``make -j4 JOBS=4
block block_function`` in a working tree on four cores gave the same block.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - block stage of ``make test``, with the platform, the flow and the
       function run
     - 61 s
   * - logic cells
     - 79 (21 buf_2, 20 inv_1, 18 nor2_1, 14 aoi21_1, 2 nand2_1, 1 inv_2,
       1 nand3_1, 1 nor3_1, 1 oai21_1)
   * - buffers inserted by the flow
     - 20 buf_2, 18 on the ports and 2 by timing-driven placement
   * - taps and fillers
     - 13 taps and 475 ovel_lv__fill_1
   * - die
     - 48.31 by 48.31 um
   * - core
     - 11 rows of 83 sites, 1459.3 um\ :sup:`2`
   * - logic area
     - 679.3 um\ :sup:`2`, 47% of the core
   * - longest path, at ss -40 C
     - 20.42 us, b[1] to lt through 20 cells
   * - worst setup slack, at ss -40 C
     - 2576 ns against the 25 us clock
   * - shortest path, at tt 25 C
     - 67.7 ns, b[7] to gt
   * - signoff check routed
     - every row cell used as drawn, Magic and KLayout DRC clean, LVS
       533 devices matched
   * - detailed route and the flow's antenna check
     - 0 violations
   * - every input pair on the routed netlist
     - 0 wrong of 65,536

The flow reports only the worst path over both corners, so the typical
corner's longest path is not in its report. The 537 devices are the sum of
the cells' schematic devices over the 81 logic instances.
