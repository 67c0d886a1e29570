Design review
=============

The design review read the ovel_lv architecture in four rounds. The first
round came before any cell was drawn (rows 1 to 13). The second came after
the first landing, when the plan set the pull-up length for each cell
instead of the library (rows 14 to 18). The third came when the plan grew
from four logic cells to twelve and from a structural block to RTL (rows 19
to 23). The fourth came when the plan gained the fast corner, the
flip-flop and the next release (rows 24 to 27). Each finding changed the
plan. This table keeps the findings with
the run or test that covers each. A row whose part of the library is not
built yet says so.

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
       library, and ``make lib``, which prints each process's time, and the
       stage prints its own time. ``make lib`` runs 138 processes for both
       corners, within this row's 150 and past finding 24's budget.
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
       abutment on ovel_lv__tapvpwrvgnd_1 beside every other row cell, side
       by side in every pair and flip (253 junctions in 21 rows), and above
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
       reason in block/central/config.mk. Since ovel_lv__buf_2 was drawn,
       the block buffers its ports and runs every repair step, and since
       ovel_lv__fill_1 was drawn it fills the rows. Only the tie repair
       stays skipped until conb_1 exists.
     - ``make test``: the block stage runs ``make block``, the flow from
       block/central/compare8.v to the final GDS, and ``make
       block_function``, which runs all 65,536 input pairs through the
       routed netlist. Check routed in ``signoff run`` passes on it: every
       row cell used as drawn, Magic and KLayout DRC clean, and LVS matched
       (Routed block, section Results, which gives the counts).
       tests/test_rtl.sh maps a behavioural comparison onto the library
       with Yosys's default ABC script and checks it on every input pair.
   * - 6
     - serious
     - A platform derived from the high-speed one maps adders, latches and
       ties to hs cells and lacks the well layers.
     - A platform config written afresh, nwell and pwell masterslice layers,
       and a test that fails on ``sky130_fd_sc_`` in the built platform.
     - ``make test``: ``make platform`` ends with block/platform/kit_names.sh
       on the built platform, and tests/test_block.sh builds a platform from
       the committed views with the same rule, passes it, and fails copies
       with ``sky130_fd_sc_`` planted in config.mk and in a GDS. Check routed
       passes on the block built on that platform.
   * - 7
     - serious
     - pfet_01v8_lvt at L = 0.35 um lets a NAND3 low output sit at 0.49 V at
       fs 25 C.
     - Pull-ups at L = 0.6 um, and the locked row output_levels at every
       process section and temperature.
     - ``make test``: ``make levels`` runs bench levels on the schematics of
       the logic cells, and ``signoff run`` runs it on their extracted
       netlists for spec row output_levels. ``make levels`` gives a worst of
       4.713%, ovel_lv__nand3_1 at fs 100 C (benches/levels.report).
   * - 8
     - serious
     - The tap and fill leakage rows could not fail, since both cells extract
       with no devices.
     - Bound the tap's tie resistance and the fill's least port-to-port
       resistance instead.
     - Bench tap for spec row tap_tie, which stays open with a tool: reason,
       because signoff's extraction leaves the tap's VPB and VNB unconnected.
       ``make tap_own`` shows that the ties connect, on Magic's own
       extraction, and fails on the planted fault tap_cut_ntap, which removes
       the n-tap. The tap misses tap_tie by its contact resistance. Bench fill
       for spec row fill_isolation passes in ``signoff run`` at both corners,
       but signoff's extraction of ovel_lv__fill_1 leaves VPB and VNB on
       floating nets, so it cannot show a bridge; ``make fill_own``, the
       same deck on Magic's own extraction, catches the planted fault
       fill_bridge_ports in check faults.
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
     - ``make study_devices`` gives the width ratio for equal resistance,
       4.05 times the n-channel width at ss -40 C with a 0.60 um pull-up and
       1.63 with a 0.48 um one. ``make study_inverters`` draws four
       inverters and picks the one with the least mean FO4 delay at ss
       -40 C among those that hold the level rule, one 0.42 / 0.48 um
       pull-up at 474.6 ns. The sizing study gives both in its sections
       Devices and Unit inverter, and its section Sizing the cells sized on
       that inverter in study step 3.
   * - 12
     - minor
     - Met1 tracks at 0.37 um and sites at 0.48 um line up only every 37
       sites, so a pin can miss every track once placed.
     - Pins are drawn to hold a track crossing at every placement.
     - ``make check``: tests/test_layout.tcl tries all 37 offsets in both
       mirror images on pins at and one grid step past the limit, and
       tests/test_build.sh builds a cell whose pin is one grid step short.
       ``make layout`` applies the same check to every pin of every cell. In the routed central block the router reached every pin,
       and check routed passes in ``signoff run``.
   * - 13
     - minor
     - Twelve row cells in four flips give 576 junctions, more than the 500
       an ordinary run judges.
     - A release run judges them all.
     - Finding 27 corrects the count. Twelve row cells give 300 junctions,
       which an ordinary run judges, and a release run is the last step
       before a release. Check abutment in ``signoff run`` judges every pair
       and flip of the eleven drawn row cells, 253 junctions (Cell template,
       section Abutment).
   * - 14
     - serious
     - An inverter pull-up of 1 x 0.42 / 0.45 um holds its "0" at 3.2% at
       fs 100 C, but at 10.3% when that device's threshold is 3 sigma
       leakier (25 mV by the kit's mismatch figures), past the
       specification's 10%.
     - The pull-up length of each cell is the shortest that holds the
       specification's limit at all fifteen points while each off device in
       turn has its threshold shifted 3 sigma toward leakage, as a fixed gate
       offset. The inverter then needs about L = 0.48 um.
     - Bench levels with the offset: ``make levels`` on the schematic, and
       bench levels in ``signoff run`` on the extracted cells for the locked
       row output_levels_mismatch. tests/test_levels_offset.sh holds the
       offset to a hand calculation of 3 sigma. ``make study_inverters``
       gives the inverter with one 0.42 / 0.45 um pull-up 10.334% and with
       one 0.42 / 0.48 um pull-up 6.239%, and ``make study_pullup_length``
       gives each central cell's length by the rule. Study step 3 redrew the
       cells at those lengths, and the sign-off run of ``make test`` gives
       them 8.256% at worst, on ovel_lv__nand3_1 at fs 100 C.
   * - 15
     - serious
     - NAND3 pull-ups at L = 0.60 um leave its "0" at 6.5% at fs 100 C
       nominal, and at 12.7% with one pull-up at 3 sigma.
     - NAND3 pull-ups at L = 0.65 um or longer, as the rule gives, which
       costs its rising edge about 28% at ss -40 C.
     - ``make study_pullup_length`` gives NAND3 0.65 um by the rule (8.26%
       with the offset on the schematic). Study step 3 redrew
       ovel_lv__nand3_1 with 0.65 um pull-ups, and bench levels in the
       sign-off run of ``make test`` gives it 4.713% nominal and 8.256% with
       the offset at fs 100 C. tests/test_levels_nand3.sh holds the
       schematic cell's nominal level to the review's probe of 4.7%.
   * - 16
     - serious
     - The area aim of 1.25 times hs cannot be met by NAND3, whose three
       parallel pull-ups at L = 0.65 um need four contacts and three gates,
       at least seven sites (1.40 times hs).
     - Each cell's aim is the least number of sites that its chosen devices
       need by the rules, and the measured area is shown beside the hs cell
       of the same function.
     - The sizing study's section Sizing, table Area and output level: each
       central cell's width and area beside the hs cell of the same function
       and its least width, from the sign-off run of ``make test`` at the
       landing of study step 3 (ovel_lv__nand3_1 9 sites, 14.39 um², 1.80
       times hs), and the rule that stops one site fewer. The datasheets are
       not written yet.
   * - 17
     - minor
     - Pull-ups at one unit of current have no solution once lengths differ.
       At ss -40 C a NAND3 pull-up finger at 0.65 um carries about a fifth of
       the unit inverter's pull-up current, and five fingers for each input
       put the "0" at 42% at fs 100 C.
     - The pull-ups are set by the level limit, and the shortfall in rising
       effort is reported.
     - Partly. ``make study_devices`` gives a 0.42 / 0.65 um pull-up 8.05
       nA/um at ss -40 C against 26.4 nA/um for the unit inverter's 0.48 um
       pull-up, so one NAND3 pull-up finger carries 0.30 of the unit
       inverter's pull-up current. The sizing study's section Sizing gives
       each central cell's pull-up as a share of one unit at ss -40 C (0.31
       for ovel_lv__nand3_1). The shortfall in rising logical effort waits
       for study step 5.
   * - 18
     - minor
     - A NAND3 whose pull-ups are each two series 0.42 um devices leaves its
       "0" at 89% (L = 0.35 um), 68% (0.40 um) and 9.5% (0.45 um) at fs
       100 C with no mismatch.
     - Stacked short pull-ups were dropped from the study.
     - No project test or run. The figures are the review's probe, and the
       ovel_lv architecture gives the 0.45 um case in its section Pull-up
       length per cell.
   * - 19
     - serious
     - A cell that synthesis does not choose, kept in the RTL with Yosys's
       keep and driving no port, is removed by the flow's floorplan step
       (eliminate_dead_logic), and an unused buffer by remove_buffers in
       global placement, so check routed fails on a row cell that no block
       uses.
     - Such instances drive logic that reaches a port, or are set
       dont_touch before floorplan.
     - Not yet built. The finding applies to the first block synthesised
       from RTL, alu8. The central block is a structural netlist.
   * - 20
     - serious
     - The fault patches hold the layout programs' coordinates as context,
       so a redraw leaves them unable to apply, which counts as no catch.
     - A redraw remakes its cell's patches in the same landing.
     - Check faults in ``signoff run``, on the landing of each redraw.
       Study step 3 redrew ovel_lv__nand3_1 and ovel_lv__aoi21_1 and remade
       their patches in the same landing, and all three patches are caught
       in the sign-off run of ``make test``.
   * - 21
     - serious
     - A landing that adds row cells without putting them into the routed
       block fails check routed on every run until the full block exists.
     - Every cell issue puts its cells into the routed block on live logic
       in the same landing.
     - Check routed in ``signoff run``, on the landing of each new cell.
       inv_2, buf_2, nand2_1, nor3_1, oai21_1 and fill_1 each went into the
       central block in the landing that drew them, and check routed finds
       every drawn row cell there.
   * - 22
     - serious
     - OpenROAD's filler placement fills each gap from the first of equally
       wide fillers, so with the tap listed before fill_1 no fill_1 is
       placed and the filler's abutment in a block is never seen.
     - fill_1 alone is the filler, and taps come from tapcell.
     - Check routed in ``signoff run``: the central block places 475
       ovel_lv__fill_1 and 13 taps from tapcell, and check routed finds
       fill_1 as drawn (Routed block, section Results).
   * - 23
     - serious
     - The locked output_levels row is nominal, so a cell drawn with a
       pull-up too short for the mismatch rule passes CI. Once fill_1 fills,
       the instance budget would count fillers as logic.
     - The levels bench prints the offset level as its own figure over every
       logic cell, the locked specification gains output_levels_mismatch,
       later cells are drawn at the rule, and the budget counts the total
       less every physical-only class.
     - Bench levels with the offset in ``signoff run``, for the locked row
       output_levels_mismatch, over every output and every inner node that
       drives a gate. The cells of sizing study step 3 hold it, 8.256% at
       worst in the sign-off run of ``make test``.
       block/instances.tcl counts the total less taps, fillers, end caps and
       generic physical cells, and tests/test_block.sh holds it to a report
       with fillers and taps, one at and one past the limit, one without its
       tap count and one whose classes do not add up. No block fills with
       fill_1 yet, which is not drawn.
   * - 24
     - serious
     - One ngspice process for each arc, quiet arc and leakage set gives 69
       a corner for the nine logic cells, 207 with the fast corner, and
       about 1,000 for the next release at three corners, over 100 minutes
       on two cores.
     - One ngspice process for each cell and corner, which loads the models
       once and steps every arc, quiet arc and leakage state, under 80
       processes and at most 30 minutes of the CI run on two cores.
     - Not yet built. ``make lib`` in the characterisation stage of ``make
       test`` still runs one process for each arc, quiet arc and leakage
       set, 138 for both corners, and the pending row
       plan:budget:characterisation holds the miss.
   * - 25
     - serious
     - The plan put the drive-2 and wider cells and the fast corner ahead of
       the flip-flop, against the requirement that the sequential cells
       pass before more cells are added.
     - The fast corner and the flip-flop with its registered block come
       straight after the first release, then drive-2 and the wider set.
     - signoff/pending, whose rows of the next release give that order: the
       characteriser's budget and the fast corner, the flip-flop, the
       drive-2 variants, then the wider set.
   * - 26
     - minor
     - The flip-flop would land without a block that uses it, and check
       routed demands every row cell in the block that ``[routed]`` names.
     - The flip-flop lands together with the registered alu8 and its clock
       tree.
     - Not yet built. The flip-flop and alu8 stand in signoff/pending as
       plan:cell:ovel_lv__dfxtp_1 and plan:block:alu8.
   * - 27
     - minor
     - Finding 13 overstated the abutment count. Twelve row cells give 300
       junctions, within the 500 of an ordinary run, and a release run
       refuses ``--only`` and fails while any pending row stands.
     - plan:release:abutment leaves signoff/pending when the ordinary run
       counts all twelve row cells, and the release run is the last step
       before a release.
     - Check abutment in ``signoff run``, whose item gives 253 junctions in
       21 rows for the eleven drawn row cells (Cell template, section
       Abutment). ovel_lv__conb_1 is not drawn, so the pending row stays.
