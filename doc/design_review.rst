Design review
=============

The design review of the architecture found the faults below before any
cell was drawn, and each finding changed the plan. This table keeps the
findings with the run or test that covers each. A row whose part of the
library is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - One ngspice process a table point gives 2,254 processes, about two
       hours on two cores, because each process loads the models for 5 to 7 s.
     - One process for each arc and corner, stepping all table points in a
       ``.control`` loop, at most 150 processes, and CI prints each stage's
       time and the model-load time.
     - ``make test``: the characterisation stage runs ``make model_load``,
       which prints the time ngspice takes to load the kit's combined
       library, and ``make lib``, which prints each process's time and their
       count (32 for both corners), and the stage prints its own time.
   * - 2
     - serious
     - The FO4 bounds came from devices without junction capacitance, so one
       bound of 300 ns held nothing at tt and failed at ss.
     - One row for each corner, fo4_speedup_hd raised to 60 with an aim of
       150.
     - ``make fo4``, and bench fo4 in ``signoff run`` for spec rows
       fo4_delay_typical and fo4_delay_slow. The extracted inv_1 gave 19.85 ns
       at tt 25 C and 726 ns at ss -40 C.
   * - 3
     - serious
     - The hd inverter takes milliseconds a stage at ss -40 C, so its measure
       voids the whole FO4 run at the slow corner.
     - A separate bench fo4_hd, bound at the typical corner only.
     - ``make fo4_hd``, and bench fo4_hd in ``signoff run`` for spec row
       fo4_speedup_hd, which signoff runs at tt only. Run at ss -40 C with
       ``signoff sim``, the hd measures fail as the bench's may_fail allows,
       and the run ends without an ngspice error. tests/test_fo4_hd_hand.sh
       compares the speedup and energy ratio with a hand calculation.
   * - 4
     - serious
     - The tap's ties sit where the logic cells have the opposite implant,
       and the kit's deck finds nsdm over psdm on active.
     - The tap carries nsdm and psdm exchanged, with the n-well and LVTN
       bands shared. In the first sign-off run the tap's bands met the logic
       cells' at one height, and KLayout's deck reported nsdm.1, nsdm.2,
       psdm.1 and psdm.2 at every corner where two bands of one implant
       touched. The tap's exchanged bands therefore stop one implant spacing
       (0.38 um) short of the logic cells' split, and every cell carries
       nsdm over VGND and psdm over VPWR, so that cells in abutting rows
       always meet with like implants.
     - ``make test``, in ``signoff run signoff/ovel_lv.toml``: checks drc and
       abutment on ovel_lv__tapvpwrvgnd_1 beside the four logic cells, side
       by side in every pair and flip (55 junctions in 12 rows), and above
       and below on the sample that signoff draws.
   * - 5
     - serious
     - With only the central cells the flow stops with RSZ-0022, looks for a
       tie cell, and leaves n-well gaps under 1.27 um.
     - A structural netlist, DONT_BUFFER_PORTS, SKIP_REPAIR_TIE_FANOUT,
       repair_design skipped, and the tap as filler. The first run showed
       that this was not enough. repair_timing in floorplan, timing-driven
       global placement and clock tree synthesis also stop without a buffer
       (RSZ-0022 and RSZ-0110), so the block skips them too, each with its
       reason in block/central/config.mk.
     - ``make test``: the block stage runs ``make block``, the flow from
       block/central/compare8.v to the final GDS, 61 logic cells and 595
       taps and fillers, and ``make block_function``, which runs all 65,536
       input pairs through the routed netlist. Check routed in ``signoff
       run`` passes on it: every row cell used as drawn, Magic and KLayout
       DRC clean, and LVS matched on 371 devices (Routed block, section
       Results).
   * - 6
     - serious
     - A platform derived from the high-speed one maps adders, latches and
       ties to hs cells and lacks the well layers.
     - A platform config written afresh, nwell and pwell masterslice layers,
       and a test that fails on sky130_fd_sc_ in the built platform.
     - ``make test``: ``make platform`` ends with block/platform/kit_names.sh
       on the built platform, and tests/test_block.sh builds a platform from
       the committed views with the same rule, passes it, and fails copies
       with sky130_fd_sc_ planted in config.mk and in a GDS. Check routed
       passes on the block built on that platform.
   * - 7
     - serious
     - pfet_01v8_lvt at L = 0.35 um lets a NAND3 low output sit at 0.49 V at
       fs 25 C.
     - Pull-ups at L = 0.6 um, and the locked row output_levels at every
       process section and temperature.
     - ``make test``: ``make levels`` runs bench levels on the schematics of
       the four logic cells, and ``signoff run`` runs it on their extracted
       netlists for spec row output_levels. Both gave a worst of 6.494%,
       ovel_lv__nand3_1 at fs 100 C.
   * - 8
     - serious
     - The tap and fill leakage rows could not fail, since both cells extract
       with no devices.
     - Bound the tap's tie resistance and the fill's least port-to-port
       resistance instead.
     - Bench tap for spec row tap_tie, which stays open with a tool: reason,
       because signoff's extraction leaves the tap's VPB and VNB unconnected.
       ``make tap_own`` stands in, with Magic's own extraction, and fails on
       the planted fault tap_cut_ntap, which removes the n-tap. The fill row
       is not yet built.
   * - 9
     - serious
     - A planted fault in a layout program never reached the GDS that LVS
       reads, so no fault could be caught.
     - Each fault entry rebuilds its cell with ``make layout CELLS=...``,
       which does not stop on a DRC error.
     - ``make test``, in ``signoff run``: check faults applies
       tests/faults/aoi21_swap_a1_b1.patch and
       tests/faults/nand3_cut_inner_node.patch to copies of the project,
       rebuilds the cell with ``make layout CELLS=...``, and requires lvs to
       fail. Both are caught.
   * - 10
     - minor
     - A bound on the NAND3 glitch ratio could never be above 1.
     - The row was dropped; contamination delays are compared with an Elmore
       estimate.
     - Not yet built.
   * - 11
     - minor
     - Equal rise and fall resistance at ss -40 C makes a NAND3 of 20 sites
       or more.
     - The unit inverter is sized for the least FO4 delay at the slow
       corner.
     - Not yet built.
   * - 12
     - minor
     - Met1 tracks at 0.37 um and sites at 0.48 um line up only every 37
       sites, so a pin can miss every track once placed.
     - Pins are drawn to hold a track crossing at every placement.
     - ``make check``: tests/test_layout.tcl tries all 37 offsets in both
       mirror images on pins at and one grid step past the limit, and
       tests/test_build.sh builds a cell whose pin is one grid step short.
       ``make layout`` applies the same check to every pin of the five
       cells. In the routed central block the router reached every pin,
       and check routed passes in ``signoff run``.
   * - 13
     - minor
     - Twelve row cells in four flips give 576 junctions, more than the 500
       an ordinary run judges.
     - A release run judges them all.
     - Not yet built. Five row cells are drawn, and every pair and flip of
       them is judged in each ordinary run.
