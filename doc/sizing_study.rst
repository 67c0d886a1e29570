Sizing study
============

The sizing study sets the devices of every ovel_lv cell from simulation of
the kit's models at 0.5 V, with the hand analysis of Design and Analysis of
VLSI Subsystems, Lecture 28, as its method. The steps of the study follow the
architecture's section Sizing study. This document holds the sizing of the
central cells on the unit inverter of the first landing, ahead of the study's
own unit inverter.

Sizing
------

Method
~~~~~~

Each cell is sized by the lecture's method (Lecture 28, slide at 00:40) on
the unit inverter ovel_lv__inv_1, whose n-channel side is two fingers of
nfet_01v8_lvt at 0.42 / 0.35 um and whose p-channel side is two fingers of
pfet_01v8_lvt at 0.42 / 0.60 um. A device in a series stack takes the stack's
height times the unit, a device in parallel takes one unit, and the result is
rounded to 0.42 um fingers. A series device of several fingers is drawn as
parallel chains, one finger of each device in a chain, as the cell template
describes.

The method gives every one of the three new cells more than eight sites. The
widths below count the method's fingers in one diffusion row a side by the
rules that the drawn cells use (0.28 um for a contact between gates, 0.21 um
between gates with no contact, 0.04 um of diffusion past an end contact and
0.135 um to each side of the cell). They are counts, not drawn cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - The method's devices
     - Least width by the rules (sites)
   * - ovel_lv__nand3_1
     - n 6 fingers for each of A, B and C in series, p 2 fingers for each
       input
     - 23
   * - ovel_lv__nor2_1
     - p 4 fingers for each of A and B in series, n 2 fingers for each input
     - 16
   * - ovel_lv__aoi21_1
     - n 4 fingers for each of A1 and A2 in series and 2 for B1, p 4 fingers
       for each of A1, A2 and B1
     - 24

Each cell therefore uses fewer fingers, as the method would give them on an
inverter of half the unit (one n and one p finger). The series and parallel
ratios of the method stay, so by finger count a cell drives about half the
current of ovel_lv__inv_1 on either edge, with the one exception of
ovel_lv__aoi21_1 given below. No delay of these cells has been simulated
yet. The output level holds at every point.

Drawn devices
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - n-channel, 0.42 / 0.35 um fingers
     - p-channel, 0.42 / 0.60 um fingers
     - Width (sites)
   * - ovel_lv__inv_1
     - 2 for A
     - 2 for A
     - 5
   * - ovel_lv__nand3_1
     - 3 chains of A, B and C
     - 1 for each of A, B and C
     - 13
   * - ovel_lv__nor2_1
     - 1 for each of A and B
     - 2 chains of A and B
     - 9
   * - ovel_lv__aoi21_1
     - 2 chains of A1 and A2, 1 for B1
     - 2 chains, one of A1 and B1 and one of A2 and B1
     - 9

The choices and their reasons are these.

ovel_lv__nand3_1
   Three chains are the fewest that hold the output level with pull-ups at
   the unit's 0.60 um. Two chains leave the low output at 0.0618 V (12.4%)
   at fs 100 C, and three give 0.0325 V (6.5%), in the rows 0.60 / 2 and
   0.60 / 3 of ``make nand3_pullup_levels``. One pull-up finger for each
   input matches the three chains, which carry the current of one finger.
   The nine n-channel gates in one row set the width at 13 sites, since
   they need 5.77 um with the side clearances and 12 sites give 5.76 um.

ovel_lv__nor2_1
   Two chains of pull-ups carry the current of one finger, as the single
   n-channel finger of each input does. The p row of four 0.60 um gates
   needs 3.90 um, so the cell takes nine sites, where eight give 3.84 um.
   One chain would fit in five sites by the same count, but would halve the
   rising current again on the side that is already the weaker at ss -40 C.

ovel_lv__aoi21_1
   The n-channel side follows the method on the half unit. The p-channel
   side is two chains, A1 with B1 and A2 with B1, which hold B1 at two
   fingers and A1 and A2 at one each. With both A1 and A2 low the pull-up
   carries the current of one finger, as the other cells do. With only one
   of them low it carries half of that, a quarter of ovel_lv__inv_1's
   pull-up, which is the cell's shortfall against the method. The method's
   two fingers for each of A1 and A2 take six contacted gates and 13 sites,
   against nine for the drawn cell.

Results
~~~~~~~

The levels are the worst distance of the output from its rail, in percent of
VDD, over every input state and the fifteen points of the kit's sections tt,
ss, ff, sf and fs at -40, 25 and 100 C. ``make levels`` ran the schematic
bench and wrote benches/levels.report. The sign-off run of ``make test`` ran
the same bench on the extracted netlists and gave the same worst, 6.494%.
The worst point of every cell is fs 100 C. Areas are the figures
CELL.area_um2 of that sign-off run, and the hs widths are read from the
sky130hs platform's LEF in OpenROAD flow scripts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst level, fs 100 C
     - Worst state
     - Area (um²)
     - hs cell, area (um²)
     - Ratio
   * - ovel_lv__inv_1
     - 1.755%
     - A = 1
     - 7.99
     - inv_1, 4.80
     - 1.67
   * - ovel_lv__nand3_1
     - 6.494%
     - A = B = C = 1
     - 20.78
     - nand3_1, 7.99
     - 2.60
   * - ovel_lv__nor2_1
     - 3.561%
     - A = 0, B = 1
     - 14.39
     - nor2_1, 4.80
     - 3.00
   * - ovel_lv__aoi21_1
     - 3.585%
     - A1 = A2 = 1, B1 = 0
     - 14.39
     - a21oi_1, 6.39
     - 2.25

Step 3 of the study sizes the cells again on its own unit inverter and
pull-up lengths, and tries the two-strip arrangement of the architecture's
section Area, which may bring the widths down.
