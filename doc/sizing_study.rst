Sizing study
============

The sizing study sets the devices of every ovel_lv cell from simulation of
the kit's models at 0.5 V, with the hand analysis of Design and Analysis of
VLSI Subsystems, Lecture 28, as its method. The steps of the study follow the
architecture's section Sizing study. Steps 1 to 4 and the pull-up length of
every logic cell are below. ``make study`` runs them again, writes their
figures to study/results/ and rewrites the tables that this document
includes from doc/sizing_study/, each of which names the make target that
wrote it. The lecture's figures stand beside ours as context and are not
pass marks.

The pull-up length search over the nine logic cells took 30.5 minutes of
wall time with eight make jobs on an eight-core machine at commit 51e2bc0,
the run whose results study/results/pullup_length.csv and
study/results/pullup_levels.csv hold. Its 40 ngspice processes took 82 to
515 s each there. The other targets take one to three minutes each. CI runs none
of them. It runs the tests of the study's scripts, and the levels bench
with the offset on the extracted library cells in ``signoff run``.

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

``make study_inverters`` draws five inverters as study cells under
study/cells/, with the n-channel side of ovel_lv__inv_1 and four pull-ups,
and simulates their extracted netlists. Four of them hold every finger in
one diffusion row a side. The fifth, ``study_inverter_two_strip``, is drawn
by the layout program of ovel_lv__inv_1 itself, with its two pull-down
fingers in two strips under one gate column (Cell template, section
Devices). The unit inverter is the one with the least mean FO4 stage delay
at ss -40 C among those whose worst level with the offset stays within the
specification's 10% at all fifteen points.

.. include:: sizing_study/inverters.rst

The chosen inverter, one pull-up finger of 0.42 / 0.48 um in the two-strip
arrangement, takes 435.1 ns a stage at ss -40 C and 15.40 ns at tt 25 C,
against 747.6 ns and 20.62 ns for the inverter of the first landing (2 x
0.42 / 0.60, drawn as ``study_inverter_p2_l060``), in three sites instead of
five, and switches 3.09 fJ against 4.58 fJ at tt 25 C. The same devices in
one row (``study_inverter_p1_l048``) take four sites, 474.6 ns and 3.34 fJ,
so the two strips are not slower but 8% faster at ss -40 C. They cost an
output drain that is no longer shared, and they save the wiring and the
source diffusion of the wider cell, with 9% less input capacitance. The
two-strip inverter is therefore the template of ovel_lv__inv_1. The shorter
0.45 um pull-up is faster still and misses the level rule at fs 100 C by
0.33 points of VDD, as the design review's finding 14 foresaw.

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

``make study_pullup_length`` first searches the schematic. It reads each
logic cell as stages, each a group of devices joined through drain and
source nodes other than the supplies, and names a stage by its output, the
one node that both an n-channel and a p-channel device touch. ovel_lv__buf_2
has two stages, A_N and X, and every other cell one. Each stage is written
with its pull-ups at each of seven lengths from 0.45 to 0.75 um while the
other stages keep their drawn lengths and every finger count stays as
drawn, and the levels bench with the offset runs on every copy. It judges
every output and every inner node that drives a gate, so a stage's copy is
held by the worst node of the whole cell. A stage with series n-channel
devices is also written with those devices at L = 0.5 um, once with all its
parallel chains and once with one chain fewer, to weigh the architecture's
proposal that longer series devices hold the level with fewer fingers. L =
0.5 um is a bin edge of nfet_01v8_lvt, so a cell drawn that way would take a
length off the edge. The search then runs the same bench on the extracted
netlists of the cells as drawn. The table gives the rule's length for each
stage and arrangement beside the stage's drawn length, and the extracted
cells' levels. study/results/pullup_levels.csv holds every length tried.

Every cell as drawn has each stage at the rule's length, and every one holds
the rule as extracted. The schematic and extracted levels agree to 0.01
points. No drawn arrangement is longer than the rule needs, so no cell is
redrawn.

- The inverter, with one pull-up finger against two pull-down fingers,
  needs 0.48 um (6.24% with the offset). At 0.45 um it reaches 10.33%. The
  first landing's inverter, with two pull-up fingers, needed 0.52 um in the
  same search at commit b219f36.
- ovel_lv__inv_2 and the X stage of ovel_lv__buf_2 need 0.45 um, the
  shortest length searched. One shifted pull-up leaks beside a nominal one
  against four pull-down fingers, 6.05% in inv_2. The A_N stage of buf_2
  is inv_1's and needs inv_1's 0.48 um. Both rows of buf_2 give the cell's
  worst, 6.24%, which lies at A_N in every copy, so X's own level does not
  decide its row. The copy with X at 0.45 um holds, and no shorter length
  is on the grid.
- NOR2 and NOR3 need 0.60 um (7.35% and 7.05%), and NOR2 reaches 26.42% at
  0.52 um. The "0" is held by a single n-channel finger against two leaking
  chains, so series pull-ups do not let these cells take the inverter's
  length, as the architecture expected of a cell whose pull-ups are in
  series.
- AOI21 needs 0.60 um (7.46%). With its A1 and A2 devices at L = 0.5 um it
  still needs 0.60 um (7.00%), and with one chain of them fewer 0.65 um
  (9.99%, on the bound).
- NAND2 and OAI21, whose "0" is held by a stack against parallel pull-ups,
  need 0.60 um (8.22% and 8.04%). With their series devices at L = 0.5 um
  both hold at 0.60 um with all chains (5.80% and 5.69%) and need 0.70 um
  with one chain fewer.
- NAND3 needs 0.65 um (8.26%), as the design review's finding 15 gave. With
  its series devices at L = 0.5 um and three chains it holds at 0.60 um
  (8.19%), the one arrangement whose rule length is shorter than drawn, and
  with two chains it needs 0.70 um (7.47%).

Every worst case lies at fs 100 C, in a state whose "0" is held against
off pull-ups, with one of those pull-ups shifted. With its A1 and A2
devices at 0.5 um, AOI21's worst state moves from A1 = A2 = 1, B1 = 0 to
A1 = A2 = 0, B1 = 1, where the single B1 finger holds the "0".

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
nfet_01v8_lvt at 0.42 / 0.35 um and whose p-channel side is one finger of
pfet_01v8_lvt at 0.42 / 0.48 um. A device in a series stack takes the stack's
height times the unit, a device in parallel takes one unit, and the result is
rounded to 0.42 um fingers. A series device of several fingers is drawn as
parallel chains, one finger of each device in a chain, as the cell template
describes.

On the n-channel side the method gives NAND3 six fingers for each of A, B
and C, NOR2 two for each input, and AOI21 four for each of A1 and A2 and two
for B1. The cells take half of these, as the first landing did, so that
each pull-down carries half the unit inverter's current. On the p-channel
side the method's one unit cannot be met, because the level rule of the
section Pull-up length sets each cell's pull-up length and so bounds its
leakage. The cells keep the first landing's pull-up finger counts, at which
``make study_pullup_length`` found each length.

Arrangement
~~~~~~~~~~~

The two-strip arrangement of the architecture's section Area was drawn
first on ovel_lv__inv_1. With the n-well edge raised from 1.665 to 1.685
um, its two pull-down fingers fit in two n strips under one gate column,
and the cell takes three sites, the width of the hs inverter. It is clean in
Magic's DRC and in ``signoff run`` for drc, lvs and abutment, and in
``make study_inverters`` it is 8% faster at ss -40 C than the same devices
in one row (section Unit inverter). It is therefore the template, and every
central cell was redrawn in it where a gate column can cross both strips of
a side with one input.

.. list-table::
   :header-rows: 1

   * - Cell
     - Two strips hold
     - Width (sites)
     - Least width in one row (sites)
     - What stops one site fewer
   * - ovel_lv__inv_1
     - both pull-down fingers, under one column
     - 3
     - 4
     - the n strip's contact, gate and contact with half of difftap.3 at
       each edge take 1.15 um, against 0.96 um
   * - ovel_lv__nand3_1
     - two pull-down chains in the lower strip and the third in the upper,
       under the first chain's three columns
     - 9
     - 13
     - the lower strip's two chains take 0.135 to 3.995 um, and eight sites
       allow diffusion to 3.705 um (difftap.3)
   * - ovel_lv__nor2_1
     - the two pull-up chains, under one column of A and one of B
     - 5
     - 9
     - the p chain with half of difftap.3 at each edge takes 2.21 um,
       against 1.92 um
   * - ovel_lv__aoi21_1
     - the two A1-A2 pull-down chains under two columns, and the two B1
       pull-ups under one column, with A1 and A2 each on one p strip
     - 8
     - 9
     - a seven-site cell was drawn and broke li.3 (li1 spacing, 0.17 um)
       and licon.9 with psdm.5a (poly contact to p diffusion, 0.235 um).
       Above the n strip's top at 0.655 um, the A1 contact and the li1 of
       A1, B1 and the output stack up to 1.93 um, and p_lower starts at
       1.87 um

The NAND3's second arrangement, with the output contacts in the middle of
the lower strip, was not drawn. Its three input bars would all have to
cross above the upper strip, and three bars 0.15 um wide at 0.21 um spacing
from 1.42 um reach 2.29 um, 0.14 um from the p gates' poly at 2.43 um,
where poly.2 asks 0.21 um. The parallel pull-ups of the NAND3 take
different inputs, so its p side stays one row, as the architecture
expected.

The cost of the strips is an output drain that is no longer shared between
two fingers, and in ovel_lv__aoi21_1 a B1 pull-down finger whose drain runs
0.7 um uncontacted to the shared output contact. The saving is the width,
the wiring and the source diffusion of the wider cell.

Drawn devices
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - n-channel, 0.42 / 0.35 um fingers
     - p-channel, 0.42 um fingers
   * - ovel_lv__inv_1
     - 2 for A
     - 1 for A at 0.48 um
   * - ovel_lv__nand3_1
     - 3 chains of A, B and C
     - 1 for each of A, B and C at 0.65 um
   * - ovel_lv__nor2_1
     - 1 for each of A and B
     - 2 chains of A and B at 0.60 um
   * - ovel_lv__aoi21_1
     - 2 chains of A1 and A2, 1 for B1
     - 2 chains, one of A1 and B1 and one of A2 and B1, at 0.60 um

Against the unit inverter's pull-up at ss -40 C, by the resistance per
finger of ``make study_devices`` (36.2 Mohm at 0.48 um, 89.9 Mohm at 0.60
um and 117 Mohm at 0.65 um) with series fingers adding, the level rule
leaves these shortfalls.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pull-up path on one rising edge
     - Share of one unit
   * - ovel_lv__inv_1
     - one 0.48 um finger
     - 1.00
   * - ovel_lv__nand3_1
     - one 0.65 um finger
     - 0.31
   * - ovel_lv__nor2_1
     - two chains of two 0.60 um fingers
     - 0.40
   * - ovel_lv__aoi21_1
     - two chains of two 0.60 um fingers, or one chain where only one of A1
       and A2 is low
     - 0.40, or 0.20

A NAND3 pull-up at one unit would take more than three 0.65 um fingers for
each input, and the design review's probe gave five fingers for each input
42% at fs 100 C. The pull-downs of the three gates carry 0.50 of the unit
inverter's pull-down by the same count.

Results
~~~~~~~

The tables set each cell before step 3, as commit b219f36 drew it, beside
the cell as now drawn. Widths, areas and the worst levels with the offset
are those of the sign-off run of ``make test``, at commit b219f36 for the
first and at this landing's commit for the second. The worst level is bench
levels on the extracted cells, over every input state and the fifteen
points, with each off device in turn 3 sigma toward leakage, and every
worst lies at fs 100 C. The hs areas are read from the sky130hs platform's
LEF in OpenROAD flow scripts.

.. list-table:: Area and output level
   :header-rows: 1

   * - Cell
     - Width before, after (sites)
     - Area after (um²)
     - hs cell, area (um²)
     - Ratio to hs, before, after
     - Worst level with the offset, before, after
   * - ovel_lv__inv_1
     - 5, 3
     - 4.80
     - inv_1, 4.80
     - 1.67, 1.00
     - 3.313%, 6.239%
   * - ovel_lv__nand3_1
     - 13, 9
     - 14.39
     - nand3_1, 7.99
     - 2.60, 1.80
     - 12.726%, 8.256%
   * - ovel_lv__nor2_1
     - 9, 5
     - 7.99
     - nor2_1, 4.80
     - 3.00, 1.67
     - 7.351%, 7.351%
   * - ovel_lv__aoi21_1
     - 9, 8
     - 12.79
     - a21oi_1, 6.39
     - 2.25, 2.00
     - 7.463%, 7.463%

``make study_sizing`` measures the fanout-4 stage of every cell: the third
stage of a chain of five copies of the cell, each driving its successor and
three side loads on the same input pin, with the other inputs held in one
state that lets that input switch the output. Every input and every such
state has its own chain, and the delay is the mean of the fall and rise
delays between the 50% points. The energy is the charge drawn through the
stage's VPWR pin over one fall and one rise, less leakage, times VDD, at
tt 25 C. The table gives the slowest input and state of each cell.
study/results/cells_fo4.csv holds every chain of the cells as now drawn,
and study/results/cells_fo4_first_landing.csv every chain of the cells of
commit b219f36. The second was written by ``make study_sizing`` with
SIZING_NETLISTS naming a folder of signoff's extracted netlists of that
commit, SIZING_RESULT naming the file and SIZING_SOURCE the netlists, which
its first line gives. One run at both corners took 14 to 15 minutes with
one ngspice process at a time.

.. list-table:: Fanout-4 stage, slowest input and state
   :header-rows: 1

   * - Cell
     - Slowest arc, before, after
     - tt 25 C, before, after (ns)
     - ss -40 C, before, after (ns)
     - Energy, tt 25 C, before, after (fJ)
   * - ovel_lv__inv_1
     - A, A
     - 20.62, 15.40
     - 747.4, 435.2
     - 4.58, 3.09
   * - ovel_lv__nand3_1
     - C, A
     - 50.50, 51.02
     - 1830, 2148
     - 6.04, 5.72
   * - ovel_lv__nor2_1
     - A, B
     - 35.99, 30.04
     - 1443, 1215
     - 4.03, 3.33
   * - ovel_lv__aoi21_1
     - B1 with A1 high, both
     - 59.13, 51.18
     - 2924, 2501
     - 4.40, 3.82

The inverter is 25% faster at tt 25 C and 42% faster at ss -40 C, from its
shorter pull-up and its smaller input and output capacitance. The NOR2 and
AOI21 keep their devices and gain from the strips alone, 16% and 14% at
ss -40 C, with less energy. The NAND3 is 17% slower at ss -40 C, the cost of
its 0.65 um pull-ups, which the architecture put at about 28% on the rising
edge alone. Its rising delay at ss -40 C grew from 1652 to 1947 ns on its
slowest arc, 18%.

Benches of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench fo4 and bench fo4_hd simulate ovel_lv__inv_1 on its extracted
netlist in ``signoff run``. The figures before are those of the sign-off
run of ``make test`` at commit b219f36, and those after of the sign-off run
of ``make test`` at this landing's commit.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Corner
     - Before
     - After
   * - fo4, delay_ns (fall, rise)
     - tt_025C_0v50
     - 19.85 (22.11, 17.59)
     - 14.72 (17.03, 12.40)
   * - fo4, delay_ns (fall, rise)
     - ss_n40C_0v50
     - 726.3 (779.4, 673.2)
     - 420.8 (462.0, 379.6)
   * - fo4_hd, speedup
     - tt_025C_0v50
     - 95.88
     - 129.3
   * - fo4_hd, ovel_energy_fj against hd_energy_fj
     - tt_025C_0v50
     - 4.58 against 2.22
     - 3.09 against 2.22
   * - fo4_hd, energy_ratio
     - tt_025C_0v50
     - 2.07
     - 1.39

The stretch rows fo4_speedup_hd_aim (150) and inv_energy_vs_hd (1.0) are
still missed and stay in signoff/pending.

Cells after the central ones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ovel_lv__inv_2, ovel_lv__buf_2, ovel_lv__nand2_1, ovel_lv__nor3_1 and
ovel_lv__oai21_1 are drawn on the same template and the same rule as the
central cells. Each pull-up length is the
shortest on the search's grid of 0.45 to 0.75 um that holds the rule on the
schematic, and bench levels on the extracted cell gives the same level.
ovel_lv__nand2_1 would also hold at 0.58 um (9.83%), off the grid.

.. list-table::
   :header-rows: 1

   * - Cell
     - n-channel, 0.42 / 0.35 um fingers
     - p-channel, 0.42 um fingers
     - Width (sites)
     - What stops one site fewer
   * - ovel_lv__inv_2
     - 4, under two columns that cross both n strips
     - 2 at 0.45 um, under one column over both p strips
     - 4
     - two gates in one strip with their three contacts and half of
       difftap.3 at each edge take 1.78 um, against 1.44 um
   * - ovel_lv__buf_2
     - 2 for A and 4 for the inner node A_N, under three columns that cross
       both n strips
     - 1 for A at 0.48 um, and 2 for A_N at 0.45 um under one column over
       both p strips
     - 6
     - the n strips' row of both stages takes 2.41 um with the edges,
       against 2.40 um
   * - ovel_lv__nand2_1
     - 2 chains of A and B, one in each n strip, under one column each
     - 1 for each of A and B at 0.60 um, in one row
     - 5
     - the p row takes 2.28 um with the edges, against 1.92 um, and two p
       strips do not help, since the pull-ups take different inputs
   * - ovel_lv__nor3_1
     - 1 for each of A, B and C, in one row
     - 2 chains of A, B and C at 0.60 um, one in each p strip, under three
       columns
     - 7
     - the p chain takes 3.02 um with the edges, against 2.88 um
   * - ovel_lv__oai21_1
     - 4 chains, two of A1 and B1 and two of A2 and B1, two in each n strip
       under four columns
     - 1 for B1 and a chain of A1 and A2, at 0.60 um, in one row
     - 7
     - the p row takes 3.09 um with the edges, against 2.88 um

The reasons for the choices are these.

ovel_lv__inv_2
   Twice the devices of ovel_lv__inv_1. Its rule length is 0.45 um, not
   inv_1's 0.48 um: the shifted pull-up leaks beside one nominal pull-up
   against four pull-downs, where inv_1's leaks alone against two. The
   level with the offset is 6.054% at 0.45 um and 19.71% at 0.40 um.

ovel_lv__buf_2
   The first stage is ovel_lv__inv_1's devices and the second
   ovel_lv__inv_2's, so the second stage takes inv_2's 0.45 um. Bench
   levels judges the output X and the inner node A_N, which drives the
   second stage's gates. With the offset, X reaches 6.054% and A_N 6.239%,
   both at fs 100 C (``make levels``, benches/levels.report).

ovel_lv__nand2_1
   Half the lecture's method on the unit inverter, as the NAND3: two chains
   of A and B, and one pull-up finger for each input. Its "0" is held by
   the stack against two parallel pull-ups, so the rule gives 0.60 um
   (8.217% with the offset, and 29.16% at 0.52 um). Three chains would hold
   at 0.52 um but take seven sites, and one chain needs 0.75 um and six
   sites.

ovel_lv__nor3_1
   As ovel_lv__nor2_1, one n finger for each input and two p chains. Its
   "0" is held by one n finger against the chains, with only the rail-side
   pull-up off in the worst state, so the rule gives 0.60 um (7.055% with
   the offset, and 22.62% at 0.52 um). One chain would hold at 0.52 um
   (8.827%) in six sites, with less pull-up current at ss -40 C (0.23 of a
   unit against 0.27); the two chains keep the margin and the drive.

ovel_lv__oai21_1
   Its "0" is held by a stack against parallel pull-ups, B1 alone or A1
   and A2 in series. Two chains of each stack leave B1 four n fingers, more
   than half the method's two, and hold the rule at 0.60 um (8.041% with
   the offset, and 28.15% at 0.52 um). One chain of each needs 0.75 um. A
   form with A1 and A2 at two fingers each beside a shared inner node holds
   the same levels, but needs that node contacted and joined across the
   output.

.. list-table:: Area and output level
   :header-rows: 1

   * - Cell
     - Area (um²)
     - hs cell, area (um²)
     - Ratio to hs
     - Worst level with the offset
   * - ovel_lv__inv_2
     - 6.39
     - inv_2, 4.80
     - 1.33
     - 6.054%
   * - ovel_lv__buf_2
     - 9.59
     - buf_2, 7.99
     - 1.20
     - 6.054%
   * - ovel_lv__nand2_1
     - 7.99
     - nand2_1, 4.80
     - 1.67
     - 8.217%
   * - ovel_lv__nor3_1
     - 11.19
     - nor3_1, 6.39
     - 1.75
     - 7.055%
   * - ovel_lv__oai21_1
     - 11.19
     - o21ai_1, 7.99
     - 1.40
     - 8.041%

Areas and levels are those of the sign-off run of ``make test`` at the
landing of each cell, and every worst level lies at fs 100 C. The stage
delays of ovel_lv__nor3_1 and ovel_lv__oai21_1 have not been run. The stage
delays below are from ``make study_sizing`` (fanout 4, the slowest input
and state) and ``make study_fanout16`` (fanout 16), both on signoff's
extracted netlists, with the energy of one rise and one fall at tt 25 C.

.. list-table:: Stage delay
   :header-rows: 1

   * - Cell and fanout
     - tt 25 C, fall and rise (ns)
     - tt 25 C, mean (ns)
     - ss -40 C, fall and rise (ns)
     - ss -40 C, mean (ns)
     - Energy, tt 25 C (fJ)
   * - ovel_lv__inv_1, 4
     - 18.31, 12.50
     - 15.40
     - 513.4, 357.1
     - 435.3
     - 3.09
   * - ovel_lv__inv_2, 4
     - 15.21, 10.09
     - 12.65
     - 361.4, 237.3
     - 299.3
     - 5.57
   * - ovel_lv__buf_2, 4
     - 16.51, 15.27
     - 15.89
     - 461.6, 377.5
     - 419.6
     - 5.27
   * - ovel_lv__buf_2, 16
     - 35.17, 31.54
     - 33.35
     - 703.0, 980.0
     - 841.5
     - 13.8
   * - ovel_lv__nand2_1 B, 4
     - 39.30, 28.62
     - 33.96
     - 1417, 1068
     - 1243
     - 3.96

ovel_lv__inv_2 driving four copies of itself is 18% faster than inv_1 at
tt 25 C and 31% faster at ss -40 C, from its shorter pull-up. A buf_2
stage takes about the time of an inv_1 stage at fanout 4, and at fanout 16
2.1 times its fanout-4 delay at tt 25 C and 2.0 times at ss -40 C.

Elmore estimates
----------------

Step 4 rederives the lecture's delay of a NAND3 driving h copies of itself
(Lecture 28, slides at 05:47 and 09:12) for ovel_lv__nand3_1 as drawn, and
holds it against simulation. ``make study_elmore`` runs both parts at
tt 25 C (tt_025C_0v50) and ss -40 C (ss_n40C_0v50) and writes
study/results/elmore.csv and study/results/elmore_terms.csv.

Both cases are the lecture's. Falling, C, the device next to VGND, turns on
last with A and B high, and the output and both inner nodes discharge
through the three series devices. Rising, C turns off with A and B high, and
C's pull-up charges the output, and the inner nodes through the A and B
devices. Each series device is three fingers in parallel, one in each
chain, so it takes the resistance of one finger over three.

With R_n the resistance of one 0.42 / 0.35 um n-channel finger and R_p that
of one 0.42 / 0.65 um pull-up, from ``make study_devices``, C_Y the output
node, C_ab and C_bc the nodes between the A and B and between the B and C
devices of all three chains, s_ab and s_bc the share of VDD at which those
nodes stand with C low, and C_in the input capacitance of one load, the
Elmore sums are these.

.. code-block:: text

   t_fall = ln 2 [ R_n/3 (s_bc C_bc + 2 s_ab C_ab + 3 C_Y) + R_n h C_in ]
   t_rise = ln 2 [ R_p C_Y + (R_p + R_n/3) s_ab C_ab
                   + (R_p + 2 R_n/3) s_bc C_bc + R_p h C_in ]

The factor ln 2 is there because step 1 defines R by the 50% time of a step
response, R C ln 2. The lecture's inner nodes swing the whole supply. Here
they stand at 0.69 to 0.82 of VDD with C low, since the A and B devices
pass a high level poorly, so each inner node's charge is scaled by its
swing. With the lecture's own terms (series devices of R/3, 3C on each
inner node at full swing, 9C on the output, 5C a load) the falling sum is
its 12RC + 5hRC, and the rising sum without the series resistance, which
the lecture leaves out, is its 15RC + 5hRC. tests/test_study_elmore.sh
holds the sums to both.

The node capacitances come from the extracted netlist (``make
study_elmore_capacitance``). A copy of the cell with its inner nodes as
ports is held at its operating point, one group of nodes at a time is
driven by an AC source at 1 MHz, and the capacitance is the imaginary part
of the current over 2 pi f, at the states A = B = 1 with C = 0 and with
C = 1. The estimate takes the mean of the two. The simulation (``make
study_elmore_delay``) drives C of the extracted cell with a ramp of a
hundredth of its delay, loaded by h copies of the cell on their C pins, and
measures 50% to 50% on the waveforms. C_in is the charge into the loads'
C pins over an edge, per load and over VDD, 3.86 fF at tt 25 C and 3.47 fF
at ss -40 C.

.. include:: sizing_study/elmore.rst

At h = 1 the simulated falling delay is 19% (tt 25 C) and 27% (ss -40 C)
above the estimate, and the simulated rising delay 22% and 7% below it. The
slopes in h agree within 5 to 15%, the intercepts within 4 to 36%. On
the falling edge the series devices conduct less than step 1's single
finger: each has its source above VGND, and the A device starts with its
source near 0.4 V. On the rising edge the inner nodes charge through the A
and B devices as followers, whose current falls off as the nodes rise, so
they charge late and load the output less at its 50% point than the sum
assumes. The ratio of parasitic to effort term, p over s, is 1.4 to 2.4 in
the estimate and 1.65 to 2.07 in the fits, against the lecture's 2.4 and
3.0. The output node here is 1.6 to 1.7 times an inner node group, where
the lecture's is three times (9C against 3C). The pull-ups are one finger
for each input against three for each series device, where the lecture's
are 2 against 3, and an inner node with C high carries the channel charge
of the devices beside it (3.1 fF at tt 25 C against 1.3 fF with C low).

The lecture's figures in units of RC stand in the table as context. They
are not comparable to the nanoseconds, and are not pass marks.
