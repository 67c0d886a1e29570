Cell template
=============

Every cell is drawn by its layout program, cells/CELL/CELL.tcl, on the
procedures of layout/stdcell.tcl. ``make layout`` runs one Magic process a
cell through layout/build.tcl, which reads the cell description, draws the
frame, runs the layout program, checks the pins and port order, reports the
Magic DRC count and writes build/gds/CELL.gds and build/mag/CELL.mag.

Row and frame
-------------

The site is ovel_lv_unit, 0.48 by 3.33 um, given in tech/ovel_lv_site.lef.
A cell's width in its description must be a whole number of sites. The frame
draws the rails, the wells and the implant bands, sets the cell's boundary
and LEF class, and labels the supply ports.

.. list-table::
   :header-rows: 1

   * - Layer
     - Logic cell
     - Tap cell
   * - met1 rails
     - VGND and VPWR, 0.48 um wide, centred on the bottom and top edges
     - same
   * - li1 rails
     - 0.17 um, under the met1 rails, with mcon every 0.48 um from 0.24 um
     - same
   * - nwell
     - from 1.685 um to the top edge, 0.19 um past each side
     - same
   * - nsdm
     - from 0.19 um below the bottom edge to 1.685 um
     - over the VGND rail (0.19 um either side), and from 2.065 um to
       3.14 um
   * - psdm
     - from 1.685 um to 0.19 um above the top edge
     - from 0.19 um to 1.305 um, and over the VPWR rail
   * - LVTN
     - the whole cell
     - same

The implant and LVTN bands are Magic mask hints, so that Magic's own implant
generation around each device adds nothing outside them and abutted cells
meet band to band. The tap's exchanged bands stop 0.38 um, one implant
spacing, short of the logic cells' split, so no two bands of one implant
touch at a corner. The n-well passes the cell's sides because the tap's
n-tap needs 0.18 um of well around it in a cell one site wide.

Devices
-------

Devices sit in rows of 0.42 um fingers. A cell uses either one row a side or
two strips a side, by the table below. A gate is a poly column over one row,
painted as nfetlvt or pfetlvt where it crosses the diffusion, and running to
a poly bar between the rows that joins the gates of one input and carries its
poly contact.

.. list-table::
   :header-rows: 1

   * - Row
     - From (um)
     - To (um)
   * - n
     - 0.35
     - 0.77
   * - n_lower
     - 0.235
     - 0.655
   * - n_upper
     - 0.925
     - 1.345
   * - p_lower
     - 1.87
     - 2.29
   * - p
     - 2.56
     - 2.98

A gate column that crosses both strips of a side drives one finger in each,
so two fingers of one input take the width of one. A column may cross a
strip only where that strip holds a device of the same input. The n strips
set the n-well edge at 1.685 um, 0.34 um above n_upper (difftap.9), and the
lower strip starts 0.235 um above the cell edge so that its poly end cap
keeps 0.21 um from that of a cell flipped below it (poly.2). The p strips are
0.27 um apart (difftap.3), and p_lower keeps 0.185 um of n-well below it
(difftap.8 asks 0.18 um). A strip's source contact straps to its rail through
the other strip's contact of the same net, and its output contact joins the
other's by li1. The n-channel and p-channel gates of an input
need not line up, so each row keeps its own contacted pitch and the output's
drains stay small. Diffusion contacts sit at the row centre with li1 pads.

A series device of several fingers is drawn as parallel chains, each chain
one finger of every device in the stack, with no contact on its inner nodes.
Neighbouring chains are mirrored so that they share their end contacts, and
the schematic gives each chain its own inner nodes. The chains carry equal
currents by symmetry, so joining their inner nodes would change nothing but
the width that the extra contacts take.

Where the gates of two inputs cannot be joined by poly without crossing,
each input gathers its gates on its li1 pin through poly contacts, and poly
columns run under the other inputs' pins. The output's contacts in the two
rows are joined by li1 beside the inputs' pins, never across them.

Pins
----

Signal pins are li1. Horizontal met1 tracks repeat every 0.37 um from
0.185 um, and a row is nine tracks high, so they fall at the same heights in
every cell and both row orientations. Vertical tracks repeat every 0.37 um
and sites every 0.48 um, so a cell placed k sites along sees its vertical
tracks moved by 0.48 k modulo 0.37 um, 37 different offsets in all. Each pin
must hold a 0.17 um contact square on a track crossing at every one of these
offsets, in both mirror images, away from the tracks under the rails. In
practice a pin holds a horizontal li1 bar on a track, at least 0.53 um long
with its ends on the 0.01 um grid. The build stops on a pin that misses.
The horizontal tracks fall where the check takes them only while rows start
at a multiple of 0.37 um in y. In x, any start on the 0.01 um grid gives one
of the 37 offsets. The central block's rows start at 4.32 um in x and
6.66 um, eighteen tracks, in y (Routed block, section Results).

Abutment
--------

Sign-off's abutment check places every pair of row cells side by side in
every flip, in rows that share rails, and runs the kit's rules on the
array. An ordinary run judges up to 500 junctions. The eleven row cells
drawn now give 253 junctions in 21 rows, all clean in ``signoff run
signoff/ovel_lv.toml --only abutment`` at commit 3546c7e. The twelve row
cells of the first release give 300, so an ordinary run judges them all
once ovel_lv__conb_1 is drawn, and the pending row plan:release:abutment
leaves then. Past about fifteen row cells the pairs exceed 500, and only a
release run (``--release``, up to 5,000 junctions) judges them all. That run
refuses ``--only`` and fails while signoff/pending holds a row, so it is the
last step before a release and not a stage of CI.

Layout procedures
-----------------

.. list-table::
   :header-rows: 1

   * - Procedure
     - Draws
   * - ``frame name width kind``
     - boundary, rails, wells and bands; kind is logic, tap or fill, and the
       fill cell takes the logic cells' bands and the LEF class CORE SPACER
   * - ``diffusion side x1 x2``
     - the diffusion of row side between x1 and x2
   * - ``gate side x length end``
     - a gate column over row side centred on x, running to the poly bar
       at height end
   * - ``poly x1 y1 x2 y2``, ``poly_contact x y``
     - a poly bar, and a poly contact with its pad
   * - ``diffusion_contact side x``, ``strap side x``
     - a diffusion contact at the row centre, and its li1 strap to the rail
   * - ``rail_contact side x``
     - a diffusion contact strapped to its rail, its li1 held to the
       contact's edge on the side away from the rail so that other li1 can
       pass there
   * - ``tap side x y1 y2 count``
     - a tap diffusion with count contacts, strapped to its rail
   * - ``wire x1 y1 x2 y2``, ``pin net x1 y1 x2 y2``
     - li1, and li1 labelled as a signal port

Ports are labelled in the order of the cell description, which is the kit's
order: inputs, VGND, VNB, VPB, VPWR, outputs.

Views
-----

``make lef`` loads build/mag/CELL.mag and writes build/views/lef/CELL.lef
with Magic's ``lef write``. Magic writes one pin for each net, so in the tap,
where the wells are tied to the rails, it would give VPB the rail metal and
no pin to VPWR. layout/lef_pins.tcl moves the metal of a well pin to the
supply pin of its net, which leaves VPB and VNB on the wells alone.

Magic 8.3.629 saves the mask hint properties to the .mag file without their
values, so build/mag/CELL.mag lacks the bands. The GDS is written by the same
Magic process that painted the cell, which still holds them, and the .mag
file serves only the LEF, which has no implant layers.
