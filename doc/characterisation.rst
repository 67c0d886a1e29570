Characterisation
================

The characteriser in char/ writes the Liberty view of each corner from
ngspice runs on the netlists that ``signoff extract`` writes, the same
netlists that sign-off simulates again. The Verilog view is written from
the typical corner's Liberty and the cell descriptions.

Corners
-------

The corners are those of the locked limits file. The characteriser reads
their process section, temperature and supply from it and loads the kit's
combined model library.

==============  =======  ===========  ======
corner          section  temperature  supply
==============  =======  ===========  ======
tt_025C_0v50    tt       25 C         0.5 V
ss_n40C_0v50    ss       -40 C        0.5 V
==============  =======  ===========  ======

Runs
----

``make lib`` runs one ngspice process for each of these, in its own folder
under build/char/CORNER, with one thread:

* the FO4 run, which sets the corner's table index,
* each arc, stepping through all 49 table points in a ``.control`` loop,
* each quiet arc, stepping through the seven slews,
* each logic cell's leakage, one operating point per input state.

The nine logic cells have 59 arcs and quiet arcs and nine leakage sets, so
with the FO4 run a corner takes 69 processes and both corners 138. That is
past the architecture's budget of one process for each cell and corner,
which the fast corner's landing brings in (pending row
plan:budget:characterisation). In the clean-clone CI run at commit c7457b3
on an eight-core machine the characterisation stage, ``make model_load lib
verilog`` with eight jobs, took 309 s, and the model library took 11.2 s
to load.

Arcs
~~~~

An arc is an input with one state of the other inputs in which it switches
an output. An input with one such state has one timing group and one
internal_power group for the output, with no ``when``, as in the kit's
Liberty. An input with several has a conditional timing group with
``when`` and ``sdf_cond`` and a conditional internal_power group for each
state, and beside them an unconditional group of each kind, which carries
at every table point the side state with the greatest delay, with that
state's transition and energy. A tool that ignores ``when`` thus gets a
safe delay, while the fastest state stays visible.

=================  ==============================================  =========================
cell               arcs                                            timing groups per input
=================  ==============================================  =========================
ovel_lv__inv_1     A                                               1
ovel_lv__nand3_1   A, B, C (others high)                           1
ovel_lv__nor2_1    A, B (other low)                                1
ovel_lv__aoi21_1   A1 and A2 (other high, B1 low); B1 with A1 A2   1 for A1 and A2, 4 for B1
                   at 00, 01, 10
=================  ==============================================  =========================

Each table point drives the input with a piecewise linear ramp of ten equal
segments between the rails, rising and then falling, into a capacitor on
the output. The supplies are VPWR and VPB at 0.5 V, VGND and VNB at 0.

==================  ===========================================================
figure              measurement
==================  ===========================================================
delay               input 50% to output 50%
transition          output 20% to 80%
energy              charge drawn from VPWR over the edge's window times VDD, less
                    the leakage of the state after the edge over the window, less
                    the load's CV\ :sup:`2` where the output rises
input-pin energy    the same for a quiet arc, whose outputs do not move
pin capacitance     charge from the input source over the edge's window, over
                    VDD, at the middle table point, the largest over the
                    input's arcs
leakage             supply current times VDD in every input state; the cell's
                    figure is their mean
==================  ===========================================================

Each edge's window is the ramp and ten FO4 delays for each input
capacitance of load (one, plus the load over ovel_lv__inv_1's input
capacitance). At the end of each window the output must stand within 2%
of its rail. The time step is at most a hundredth of the FO4 delay scaled
the same way. The ramp's corners are breakpoints, so a fast ramp into a
heavy load is not crossed in one step.

The characteriser and sign-off both run with gmin at 1e-15 S (the
configuration's ``[spice]`` table), since the default 1e-12 S across the
junctions passes currents as large as the devices' leakage at 0.5 V.

Quiet arcs
~~~~~~~~~~

An input edge that switches no output, in one state of the other inputs,
is a quiet arc. It still draws charge from VPWR, through the input's
coupling to the output and to the nodes of the series stacks, and the
Liberty file gives it as the input pin's internal power. Each quiet state
has an ``internal_power`` group on the input pin with ``when``, whose
rise_power and fall_power tables run over the input slew alone. The run
drives the input with the arcs' ramps and windows at no load, with the
outputs open, and each output must stand within 2% of its level at the end
of each edge.

=================  ============================================================
cell               quiet arcs
=================  ============================================================
ovel_lv__nand3_1   A, B and C, with the other two at 00, 01 and 10
ovel_lv__nor2_1    A with B high, B with A high
ovel_lv__aoi21_1   A1 and A2 with the other and B1 at 00, 01 and 11; B1 with
                   A1 A2 at 11
=================  ============================================================

The rise returns charge to VPWR and the fall draws it again, so the rise
energy is negative. The pair's sum is the charge that the pair leaves on
inner nodes of the series stacks within its windows, at most 0.18 fJ. A
run starts from the operating point, in which a node cut off on both sides
stands at the level its leakage sets. An input that toggles again before
such a node has leaked back draws less than the table gives. These figures
of ``make lib`` are the entries at the middle slew, 30 ns at the typical
corner and 840 ns at the slow one.

=================  ===  =========  =====================  =====================
cell               pin  when       tt_025C_0v50 rise,     ss_n40C_0v50 rise,
                                   fall (fJ)              fall (fJ)
=================  ===  =========  =====================  =====================
ovel_lv__nand3_1   A    !B&!C      -0.361, 0.417          -0.329, 0.387
ovel_lv__nand3_1   A    !B&C       -0.366, 0.430          -0.340, 0.400
ovel_lv__nand3_1   A    B&!C       -0.410, 0.588          -0.384, 0.544
ovel_lv__nand3_1   B    !A&!C      -0.259, 0.258          -0.237, 0.237
ovel_lv__nand3_1   B    !A&C       -0.354, 0.353          -0.331, 0.331
ovel_lv__nand3_1   B    A&!C       -0.398, 0.416          -0.375, 0.388
ovel_lv__nand3_1   C    !A&!B      -0.242, 0.242          -0.219, 0.220
ovel_lv__nand3_1   C    !A&B       -0.312, 0.383          -0.304, 0.346
ovel_lv__nand3_1   C    A&!B       -0.255, 0.255          -0.233, 0.233
ovel_lv__nor2_1    A    B          -0.401, 0.405          -0.359, 0.359
ovel_lv__nor2_1    B    A          -0.320, 0.320          -0.344, 0.344
ovel_lv__aoi21_1   A1   !A2&!B1    -0.237, 0.280          -0.212, 0.251
ovel_lv__aoi21_1   A1   !A2&B1     -0.256, 0.258          -0.235, 0.235
ovel_lv__aoi21_1   A1   A2&B1      -0.271, 0.272          -0.249, 0.249
ovel_lv__aoi21_1   A2   !A1&!B1    -0.228, 0.227          -0.204, 0.204
ovel_lv__aoi21_1   A2   !A1&B1     -0.221, 0.222          -0.199, 0.199
ovel_lv__aoi21_1   A2   A1&B1      -0.236, 0.237          -0.214, 0.214
ovel_lv__aoi21_1   B1   A1&A2      -0.341, 0.341          -0.365, 0.365
=================  ===  =========  =====================  =====================

Table index
~~~~~~~~~~~

The index values follow the corner's FO4 delay and ovel_lv__inv_1's input
capacitance, both measured by the FO4 run, rounded to two significant
figures. The FO4 run is a chain of three inverters, the first two each
driving the next and three more whose outputs are open.

==============  =========  ==================  ===========================  =====================================
corner          FO4 delay  input capacitance   input slew index (ns)        output load index (pF)
==============  =========  ==================  ===========================  =====================================
tt_025C_0v50    15.1 ns    2.66 fF             3.8 to 240                   0.0013 to 0.085
ss_n40C_0v50    418 ns     2.35 fF             100 to 6700                  0.0012 to 0.075
==============  =========  ==================  ===========================  =====================================

The slews are 0.25 to 16 FO4 delays and the loads 0.5 to 32 input
capacitances, in steps of two. The last slew is the inputs' max_transition
and the library's default_max_transition. These FO4 delays are the
characteriser's own, with open outputs on the loads. The spec rows
fo4_delay_typical and fo4_delay_slow are judged on bench fo4.

Output load
~~~~~~~~~~~

An output's max_capacitance is the load at which its slowest transition at
the slow corner reaches that corner's max_transition, 6700 ns, so that at
ss_n40C_0v50 a net driven to max_capacitance never breaks the next input's
max_transition. At sf -40 C the slowest transitions of most outputs go past
max_transition at that load, which no bench of the project measures. The
slowest transition at a load index is the greatest over the output's arcs,
both edges and all seven slews. The crossing is taken on the straight line
between the two load indices around it and rounded down to three figures.
An output that stays below max_transition up to the last load index takes
that index. Both corners' Liberty files carry the same value.

=================  ======================  ===============  =================
output             slowest transition at   max_capacitance  slowest transition
                   ss_n40C_0v50, 0.038     (pF)             at it, tt_025C_0v50
                   and 0.075 pF (ns)                        (ns)
=================  ======================  ===============  =================
ovel_lv__inv_1     1676, 2712              0.075            87
ovel_lv__nand3_1   4603, 8683              0.057            105
ovel_lv__nor2_1    4047, 7837              0.0638           118
ovel_lv__aoi21_1   8381, 15980             0.0298           110
=================  ======================  ===============  =================

The figures are those of ``make lib``. Over the last three load indices
the slowest transition of each interpolated output grows by 94 to 206 ns a
femtofarad at the slow corner, with a slope above 0.038 pF within 9% of
the slope below, so the straight line between two indices holds.

Failures
~~~~~~~~

A measurement that ngspice does not produce, a value that is not a number,
a missing or repeated table point or slew, an output that has not settled
or that a quiet arc moved, and any error line in a run's log stop ``make
lib`` with the cell, arc and corner named. No table point is filled in or
interpolated. The characteriser refuses an index other than seven rising
values, a corner that the limits file does not give, and any kit but
sky130. It stops, naming the output, where the slowest transition at the
slow corner passes max_transition already at the least load, or passes it
at the max_capacitance that it would write.

Accuracy
~~~~~~~~

Sign-off compares one grid point of each table with its own simulation.
The characteriser's own step was checked against runs with a ten times
finer time step, on ovel_lv__inv_1 A, ovel_lv__nand3_1 C and
ovel_lv__aoi21_1 B1 (A1 high) at both corners, over all 49 points. That
check ran on the cells of the first landing and has not been repeated on
the cells that sizing study step 3 redrew:

==================================  ==============
figure                              largest change
==================================  ==============
delay                               0.25%
transition                          1.7%
energy, rise plus fall, as Liberty  4.8%
input charge                        5.4%
input charge at the middle point    0.17%
==================================  ==============

Sign-off allows 5% on delay and transition and a factor of 1.35 on
energy and capacitance. The input charge moves most at the heaviest loads,
and pin capacitance is taken at the middle point. The quiet arcs have not
been run with a finer step.

tests/test_char.sh compares the typical corner's input-pin energy of
ovel_lv__nand3_1 A with B low and C high, at the middle slew, with ``make
char_energy``. That target runs a deck of its own, with one rise and one
fall of A in windows of 1 us and the leakage taken as the supply current
over the last 100 ns of each window. On the Liberty of ``make lib`` it gave:

=========  ===========  ===========  ======
edge       Liberty      second run   ratio
=========  ===========  ===========  ======
rise       -0.366 fJ    -0.355 fJ    1.032
fall       0.430 fJ     0.427 fJ     1.008
pair       0.0645 fJ    0.0723 fJ    0.891
=========  ===========  ===========  ======

The test allows a factor of 1.25 on each, which twice or half the figure,
or the other edge, would miss.

Benches of the specification
----------------------------

Sign-off runs three decks of the library on the extracted netlists. Bench
fo4 is a chain of ovel_lv__inv_1, in which two stages shape the edge and
the stage under test drives four inverters, each loaded by four more.
Bench fo4_hd runs that chain and the same chain of the kit's
sky130_fd_sc_hd__inv_1 side by side. Bench tap forces 1 uA through each of
the tap's ties. ``make fo4``, ``make fo4_hd`` and ``make tap_own`` run the
same decks outside sign-off and compare their reports with the committed
benches/fo4.report, benches/fo4_hd.report and benches/tap_own.report.

==============  ================================  =============  =============
bench           figure                            tt_025C_0v50   ss_n40C_0v50
==============  ================================  =============  =============
fo4             FO4 delay of ovel_lv__inv_1       14.72 ns       421 ns
fo4             fall, rise                        17.0, 12.4 ns  462, 380 ns
fo4_hd          FO4 delay of sky130_fd_sc_hd      1903 ns        not measured
fo4_hd          speedup                           129.3
fo4_hd          stage energy, ovel_lv and hd      3.09, 2.22 fJ
fo4_hd          energy ratio                      1.39
==============  ================================  =============  =============

The figures are those of ``make fo4`` and ``make fo4_hd``, and sign-off's
run printed the same. The kit's inverter takes milliseconds a stage at ss
-40 C, so fo4_hd binds the typical corner only. The energy of a stage is
the charge drawn through the VPWR pin of the stage under test over one
rise and one fall, less its leakage, times VDD. An ovel_lv__inv_1 stage
takes 1.39 times the energy of the kit's because it switches 1.39 times the
capacitance, 12.5 fF against 9.0 fF for four inputs and one output in the
hand calculation of tests/test_fo4_hd_hand.sh. That test compares the
speedup and the energy ratio with the hand figures, taken from the
devices' effective currents and the stage's switched capacitance. It gave
134.1 and 1.39.

Sign-off's extraction of the tap leaves VPB and VNB unconnected, so bench
tap reads its own 1 Gohm bleed resistors there. ``make tap_own`` runs the
same deck on Magic's own extraction of the tap, in which the ties are
zero-ohm resistors, and judges it against the specification's bound. It
thus tells a tied well from an open one, and not the tie's resistance.
The tap misses the bound by its contact resistance.

Verilog
-------

build/views/verilog/ovel_lv.v holds a module for each cell, with the ports
in the schematic's order and a continuous assignment of the function. Like
the kit's models, each module is a ``celldefine`` module, and its
``specify`` block sits inside ``ifndef FUNCTIONAL``, so that a simulation
with FUNCTIONAL defined runs without delays. The tap's module has only its
supply ports.

Each path's rise and fall delays are the typical corner's Liberty entries
at the middle index of slew and load, 30 ns and 0.011 pF in the index of
``make lib`` at tt_025C_0v50. The file says so in its second line.

An input that switches the output in one side state has one unconditional
path, as it has one unconditional timing group in the Liberty file. The
writer counts the side states from the cell description, so a Liberty file
with a ``when`` copy of such an arc gives the same path. An input with several side states, B1 of ovel_lv__aoi21_1, has an
``if`` path for each state and an unconditional path with the Liberty
file's unconditional delays, those of the slowest state. A simulator takes
the least delay of the paths whose conditions hold, so each state keeps
its own delay, and the writer stops if a state is slower than the
unconditional path. The unconditional path stands where an ``ifnone`` path
would, because Yosys 0.69 refuses ``ifnone`` when it reads specify blocks.

The paths carry no polarity (``=>`` and not ``-=>``), because Yosys reads
``-=>`` as the operator ``-=`` when it skips specify blocks. The Liberty
view gives each arc's sense.

tests/test_char.sh reads the writer's output on a case Liberty file with
these tools.

======================================  ===============================================
reader                                  result
======================================  ===============================================
``read_verilog`` in Yosys               read, specify blocks skipped
``read_verilog -specify`` in Yosys      read, 12 specify paths
``read_verilog -specify -DFUNCTIONAL``  read, no specify path
``iverilog -gspecify`` and ``vvp``      B1 of ovel_lv__aoi21_1 takes each state's delay
======================================  ===============================================

Views
-----

``make views`` copies build/views/lib and build/views/verilog over the
committed views/lib and views/verilog, and sign-off's rebuilt check
compares them on every run.
