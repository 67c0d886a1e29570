Sizing study
============

The sizing study sets the devices of every ovel_lv cell from simulation of
the kit's models at 0.5 V, with the hand analysis of Design and Analysis of
VLSI Subsystems, Lecture 28, as its method. The steps of the study follow the
architecture's section Sizing study. Steps 1 and 2 and the pull-up length of
each central cell are below. ``make study`` runs them again, writes their
figures to study/results/ and rewrites the tables that this document
includes from doc/sizing_study/, each of which names the make target that
wrote it. The lecture's figures stand beside ours as context and are not
pass marks. The section Sizing holds the sizing of the central cells as the
first landing drew them, ahead of step 3.

The pull-up length search took 24 minutes on two cores and the other two
targets about a minute each, so CI does not run them. It runs the tests of the
study's scripts, and the levels bench with the offset on the extracted
library cells in ``signoff run``.

Devices
-------

``make study_devices`` measures single 0.42 um fingers of nfet_01v8_lvt and
pfet_01v8_lvt at the lengths below. Three results set the rest of the study.

- nfet_01v8_lvt has a strong reverse short-channel effect. At L = 0.35 um
  it carries 4.3 times the on current of L = 0.15 um at tt 25 C and 33 times
  at ss -40 C, while its gate capacitance per micron grows 1.7 times. The
  architecture's 2.3 is the ratio of the lengths, not of the measured
  capacitance.
- pfet_01v8_lvt loses current fast with length at ss -40 C, from 39.5 nA/um
  at L = 0.45 um to 10.5 nA/um at 0.60 um, while its off current at tt 25 C
  falls from 187 to 31.2 pA/um. The pull-up length trades these two.
- L = 0.5 um is a bin edge of both devices, and L = 0.15 and 0.25 um of
  nfet_01v8_lvt and 0.35 um of pfet_01v8_lvt are too. The study draws no
  device on an edge, and the pull-up length search skips them.

.. include:: sizing_study/devices.rst

Unit inverter
-------------

``make study_inverters`` draws four inverters as study cells under
study/cells/, with the n-channel side of ovel_lv__inv_1 and four pull-ups,
and simulates their extracted netlists. They are not library cells. The
unit inverter is the one with the least mean FO4 stage delay at ss -40 C
among those whose worst level with the offset stays within the
specification's 10% at all fifteen points.

.. include:: sizing_study/inverters.rst

The chosen inverter, one pull-up finger of 0.42 / 0.48 um, takes 474.6 ns a
stage at ss -40 C against 747.6 ns for the inverter of the first landing
(2 x 0.42 / 0.60, drawn as ``study_inverter_p2_l060``), in four sites
instead of five, and switches 3.34 fJ against 4.58 fJ at tt 25 C. The
shorter 0.45 um pull-up is faster still and misses the level rule at
fs 100 C by 0.33 points of VDD, as the design review's finding 14 foresaw.

Equal rise and fall resistance would need a pull-up 0.39 times the
pull-down's width at tt 25 C and 1.63 times at ss -40 C with the 0.48 um
pull-up, and 4.05 times at ss -40 C with a 0.60 um one (the table of
``make study_devices`` above). The chosen inverter has 0.5 times, and the
lecture's unit inverter 2 (Lecture 28, slide at 00:40). The rule of the
architecture takes the least FO4 delay at the slow corner instead of equal
resistance, since a NAND3 sized for equal resistance would take 20 sites or
more (the design review's finding 11).

In the chain the stage whose output falls is the slower at ss -40 C,
although the pull-up is the weaker device. Its input is the slow rising
edge of the stage before it, and below threshold the pull-down conducts
only near the top of that edge. The mean of the two edges is the figure
that the choice uses.

Pull-up length
--------------

The rule of the architecture's section Pull-up length per cell sets each
cell's pull-up length: the shortest length, clear of a bin edge, at which
the cell's worst static output stays within the specification's 10% of its
rail at all fifteen points while each off device in turn has its gate
offset 3 sigma of the kit's threshold mismatch toward leakage. The offset
is sw_mm_vth0 of the kit's model files over the square root of W L, 5.456
mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, applied as a
fixed source in series with the gate. It is 3 x 25.05 mV for a 0.42 / 0.45
um pull-up.

``make study_pullup_length`` first searches the schematic. It writes each
central cell with every pull-up at each of seven lengths from 0.45 to 0.75
um, keeping the drawn finger counts, and runs the levels bench with the
offset on every copy. A cell with series n-channel devices is also written
with those devices at L = 0.5 um, once with all its parallel chains and once
with one chain fewer, to weigh the architecture's proposal that longer
series devices hold the level with fewer fingers. L = 0.5 um is a bin edge
of nfet_01v8_lvt, so a cell drawn that way would take a length off the edge.
The search then runs the same bench on the extracted netlists of the cells
as drawn, whose pull-ups are all at 0.60 um. The table gives the rule's
length for each arrangement and the extracted cells' levels.
study/results/pullup_levels.csv holds every length tried.

The schematic search gives these lengths.

- The inverter as drawn, with two pull-up fingers, needs 0.52 um (6.07%
  with the offset). At 0.48 um it reaches 10.58%. The unit inverter of
  ``make study_inverters`` holds at 0.48 um (6.239%) because it has one
  pull-up finger leaking against the same two pull-down fingers.
- NOR2 needs 0.60 um (7.35%), and at 0.52 um it reaches 26.42%. Its "0" is
  held by a single n-channel finger against two leaking chains, so its
  series pull-ups do not let it take the inverter's length, as the
  architecture expected of a cell whose pull-ups are in series.
- AOI21 needs 0.60 um (7.46%). With its A1 and A2 devices at L = 0.5 um it
  still needs 0.60 um (7.00%), and with one chain of them fewer 0.65 um
  (9.99%, on the bound).
- NAND3 needs 0.65 um (8.26%), as the design review's finding 15 gave. With
  its series devices at L = 0.5 um and three chains it holds at 0.60 um
  (8.19%), and with two chains it needs 0.70 um (7.47%).

Every worst case lies at fs 100 C, in a state whose "0" is held against
off pull-ups, with one of those pull-ups shifted. With its A1 and A2
devices at 0.5 um, AOI21's worst state moves from A1 = A2 = 1, B1 = 0 to
A1 = A2 = 0, B1 = 1, where the single B1 finger holds the "0". Of the drawn cells, inv_1, nor2_1 and aoi21_1
hold the rule as extracted, and nand3_1 misses it at 12.73%, which
signoff/pending lists until step 3 redraws it. The schematic and extracted
levels agree to 0.01 points where the cell is the same.

The design review's probes stand beside these as context. They gave the
inverter with one 0.42 / 0.45 um pull-up 10.3% with the offset (10.334% in
``make study_inverters``), NAND3 at 0.60 um 12.7% (12.73% here) and NAND3 at
0.65 and 0.70 um 4.7% and 3.7% nominal (4.71% and 3.65% here).

.. include:: sizing_study/pullup_length.rst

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
yet. The nominal output level holds at every point, and with the offset of
the section Pull-up length ovel_lv__nand3_1 misses the rule at fs 100 C.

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
The worst point of every cell is fs 100 C. The levels with the offset are
in the section Pull-up length. Areas are the figures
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
