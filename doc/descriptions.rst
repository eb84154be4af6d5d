=================
Cell descriptions
=================

A cell is described in a TOML file, ``designs/NAME.toml``. The description
names the cell and its kit, lists its ports, places instances of the
library's primitives on a grid and names the nets that the tiler should
strap. ``make`` builds every description into four files in ``build/``.

.. list-table::
   :header-rows: 1

   * - file
     - what it holds
   * - ``build/gds/NAME.gds``
     - the layout, a top cell NAME with one placed cell per instance, the
       straps and the port labels
   * - ``build/netlist/NAME.spice``
     - the subcircuit NAME that LVS holds the layout to, with one line per
       device, dummies included
   * - ``build/records/NAME.json``
     - the record of the cell's ports, devices and guard ring, which the
       tests compare with the netlist
   * - ``build/lef/NAME.lef``
     - the cell's LEF abstract, a macro NAME with a pin for each port and
       the rest of its metal as obstructions

For each description ``make`` runs ``klayout -zz -r tools/build_cell.py``
with the kit's PCells registered, and it builds again when the description
or any layout source changes. ``make build/gds/NAME.gds`` builds one cell.
The build stops at the first fault it finds, prints it after ``error:`` and
writes none of the four files.

The LEF gives the macro the size of the top cell's bounding box and the
class BLOCK. Each port becomes a pin on the shape that carries its label on
the metal's pin purpose. The pins are INOUT, and their use is SIGNAL except
for the port on the net of the cell's tap ring, which is GROUND for a ptap
ring and POWER for an ntap ring in the n-well, as a standard cell's body
ties are. All other metal of the flattened cell from Metal1 to TopMetal2 is
an obstruction, written as a rectangle where a piece is one and as a
polygon otherwise. A piece with a hole, such as a guard ring, is cut into
convex pieces, since LEF has no holes. The layer names and the database
unit are the kit's technology LEF's. The build stops if a port has no
label, a label lies on no pin shape or names no port, or the layout's unit
is no whole number of LEF database units. ``make views`` copies the built
LEF of every cell to ``views/``, where it is committed, and signoff holds
the two equal.

Lengths are written in micrometres, as ``2.0`` or ``2``. The reader turns
each length, a parameter or a strap width, into whole nanometres once, and
the primitives and the tiler work in nanometres from there on.

The cell
========

The ``[cell]`` table comes first and holds three required fields and one optional field.

.. list-table::
   :header-rows: 1

   * - field
     - type
     - meaning
   * - ``name``
     - string
     - the top cell, the subcircuit and the three file names in ``build/``.
       Keep it equal to the file's name, because ``make`` looks for
       ``build/gds/NAME.gds`` after building ``designs/NAME.toml``.
   * - ``kit``
     - string
     - the process kit. The library knows ``ihp-sg13g2`` only, and the build
       refuses any other name.
   * - ``ports``
     - list of strings
     - the cell's ports, in the order of the subcircuit's port list. Each
       must be the net of at least one instance pin.
   * - ``layout``
     - true or false, true when left out
     - false for a block that is not laid out yet. Its build writes only
       ``build/netlist/NAME.spice`` and ``build/records/NAME.json``, with
       ``make schematics``, and the layout check, the rule script and
       ``make views`` leave it out. ``designs/lna.toml`` says false until the
       LNA is laid out.

Instances
=========

Each ``[[instance]]`` table places one primitive. All fields but
``orientation`` are required.

.. list-table::
   :header-rows: 1

   * - field
     - type
     - meaning
   * - ``name``
     - string
     - unique within the cell. The placed cell takes the cell's name and the
       instance's, such as mirror1to4_X1, and each device line in the netlist
       is X, the instance name, an underscore and the device's own name, such
       as ``XX1_U0``.
   * - ``primitive``
     - string
     - one of the primitives below
   * - ``slot``
     - two integers
     - the grid slot ``[x, y]`` of the instance's lower left corner, in steps
       of the placement grid
   * - ``orientation``
     - string
     - ``R0`` (the default), ``R90``, ``R180`` or ``R270`` for a rotation
       counter-clockwise by quarter turns, ``MX`` for a mirror about the x
       axis and ``MY`` for a mirror about the y axis
   * - ``parameters``
     - table
     - every parameter of the primitive and no other
   * - ``pins``
     - table
     - one net name for every terminal of the primitive and no other
       terminal

A number parameter must be positive, unless the table of parameters below
allows 0, and a count must be an integer. A length may be an integer or a
decimal, but it must come to a whole number of nanometres. ``true`` and
``false`` are never taken as numbers.

The netlist joins every pin that names the same net. The layout joins pins
only inside a primitive and through the straps that ``[[net]]`` tables ask
for, so a net that spans two instances needs a ``[[net]]`` table, or the
layout leaves it open.

The primitives
==============

.. list-table::
   :header-rows: 1

   * - primitive
     - terminals
     - what it draws
   * - ``mosfet``
     - D, G, S, B
     - one sg13_lv_nmos or sg13_lv_pmos finger row with a dummy finger at
       each end, inside a guard ring tied to B
   * - ``current_mirror``
     - IN, OUT, VSS
     - a 1:N nmos mirror of two-finger units in common-centroid order, inside
       a guard ring tied to VSS
   * - ``interdigitated_pair``
     - DA, DB, GA, GB, S, B
     - two matched devices A and B with a common source, in alternating
       two-finger units (ABAB), inside a guard ring tied to B
   * - ``common_centroid_pair``
     - DA, DB, GA, GB, S, B
     - the same pair in common-centroid order, in one row or two
   * - ``mim_array``
     - A, B, C
     - cap_cmim units in two interleaved halves with top plates A and B on
       one common bottom plate C, inside a ring of dummy units tied to C
   * - ``resistor``
     - PLUS, MINUS, B
     - a row of equal rppd or rsil units in series, with a dummy unit at each
       end of a row of more than one, inside a guard ring tied to B
   * - ``ladder``
     - TOP, BOTTOM, T1 to Tn, B
     - the same row of n + 1 units with every node between two units brought
       out as a tap, T1 next to BOTTOM and Tn next to TOP

D and S of the device, all three terminals of the mirror and DA, DB and S of
the pairs are Metal2 bands across the cell. G is the device's Metal1 gate
bar, GA and GB are Metal2 pads on the pairs' gate bars, and B is the bottom
side of the ring on Metal1. A and B of the MIM array are TopMetal1 buses
above and below the array, and C is the left edge of its Metal5 bottom
plate. PLUS and MINUS of the resistor are Metal2 pads over its end
contacts that reach the cell's edge, and its B is the bottom side of its
ring on Metal1. The ladder's terminals depend on its ``taps`` parameter, and
its description names a net for each of them. TOP, BOTTOM and every tap are
Metal2 pads over the joins that reach the nearer edge of the cell, and B is
the bottom side of the ring as in the resistor.

.. list-table::
   :header-rows: 1

   * - primitive
     - parameter
     - unit
     - meaning
     - allowed values
   * - ``mosfet``
     - ``type``
     -
     - polarity
     - ``nmos`` or ``pmos``
   * - ``mosfet``
     - ``w``
     - um
     - width of one finger
     - at least 0.82, on the 10 nm grid
   * - ``mosfet``
     - ``l``
     - um
     - gate length
     - at least 0.13, on the 10 nm grid
   * - ``mosfet``
     - ``fingers``
     -
     - real fingers, the two dummies not counted
     - even, at least 2
   * - ``current_mirror``
     - ``w``
     - um
     - width of one finger
     - at least 1.35, on the 10 nm grid
   * - ``current_mirror``
     - ``l``
     - um
     - gate length
     - at least 0.13, on the 10 nm grid
   * - ``current_mirror``
     - ``reference_units``
     -
     - two-finger units on the reference side
     - at least 1, and an odd count needs an even ratio
   * - ``current_mirror``
     - ``ratio``
     -
     - output units for each reference unit
     - at least 1
   * - both pairs
     - ``type``, ``w``, ``l``
     -
     - as for ``mosfet``
     - ``w`` at least 1.35, for three bands
   * - both pairs
     - ``fingers``
     -
     - real fingers of each device
     - a multiple of 2 interdigitated, of 4 in common centroid
   * - ``common_centroid_pair``
     - ``rows``
     -
     - 1 for one row, 2 for A over B beside B over A
     - 1 or 2
   * - ``mim_array``
     - ``w``
     - um
     - width of one unit
     - at least 2.4, on the 10 nm grid
   * - ``mim_array``
     - ``l``
     - um
     - length of one unit
     - at least 2.4, on the 10 nm grid, and w times l at most 5625 um2
   * - ``mim_array``
     - ``columns``
     -
     - active columns, the dummy ring not counted
     - even, at least 2
   * - ``mim_array``
     - ``rows``
     -
     - active rows, the dummy ring not counted
     - even, at least 2
   * - ``resistor``
     - ``kind``
     -
     - resistor type
     - ``rppd`` or ``rsil``
   * - ``resistor``
     - ``w``
     - um
     - width of one unit
     - at least 0.5, on the 5 nm grid
   * - ``resistor``
     - ``l``
     - um
     - length of each straight stripe of one unit, the PCell's l
     - at least 0.5, on the 5 nm grid
   * - ``resistor``
     - ``bends``
     -
     - bends in one unit, the PCell's b
     - 0 to 100 for rppd, 0 for rsil
   * - ``resistor``
     - ``units``
     -
     - real units in series, the dummies not counted
     - at least 1
   * - ``ladder``
     - ``kind``, ``w``, ``l``, ``bends``
     -
     - as for ``resistor``
     - as for ``resistor``
   * - ``ladder``
     - ``taps``
     -
     - taps between the ends, one fewer than the units
     - at least 1

The transistor builders set no upper limit. The least finger width is what
the Metal2 bands need, two bands in the device and three in the mirror and
the pairs. The MIM array's least unit side is the least whose top plate
meets the TopMetal1 width rule, and its largest unit is the kit's largest MIM
device.

Nets
====

A ``[[net]]`` table asks the tiler to join pins of different instances.

.. list-table::
   :header-rows: 1

   * - field
     - type
     - meaning
   * - ``name``
     - string
     - the net's name in error messages
   * - ``pins``
     - list of strings
     - the pins to join, each written INSTANCE.TERMINAL, such as ``M1.D``
   * - ``layer``
     - string
     - ``Metal2`` (the default) or ``Metal4`` for a trunk and branch route,
       ``TopMetal1`` or ``TopMetal2`` for an RF path. The reader also takes
       ``Metal1``, ``Metal3`` and ``Metal5``, which the tiler refuses.
   * - ``width``
     - number
     - width of the route in micrometres, 0.5 by default, on the kit's 5 nm
       grid
   * - ``waypoints``
     - list of ``[x, y]``
     - the corners of an RF path in micrometres in the cell's own
       coordinates, from the first pin towards the second

The tiler routes the nets in the order of the description, and each net
keeps its space from the instances and from the nets routed before it.

A net on ``Metal2`` is routed as a trunk and branches. The trunk is a
horizontal Metal2 line in a row that no other metal blocks, and each pin
that does not lie under the trunk reaches it by a vertical Metal3 branch.
Where all the pins are Metal2 and share a row as wide as the route, the trunk
runs along that row and no branch is drawn, as in
``tests/cases/descriptions/pair_strap.toml``. Otherwise the tiler tries rows
from the pins' middle outwards, up to 20 um past the outermost pins, and over
each pin tries branch columns from the one nearest the net's middle. A pin
on Metal1 or Metal2 gets a via stack under its branch, with a pad on each
metal between that keeps the least area (0.09 um2 on Metal1, 0.144 um2 on
Metal2 to Metal5) and grows towards the trunk. Each cut is enclosed by its
end-cap enclosure across the line and its side enclosure along it, and cut
arrays keep the 0.29 um space that V1.b1 and Vn.b1 ask past three by three
cuts. Each branch meets the trunk through the Via2 cuts that fit in the
crossing. A net on ``Metal4`` is routed the same way with branches on
Metal5.

A net on ``TopMetal1`` or ``TopMetal2`` is an RF path. It joins exactly two
pins, leaves the first pin in line with the first waypoint, turns at each
waypoint and lands on the second pin in line with the last one. Every leg
must run along an axis. Where a pin lies on a lower metal, the path's end
square carries a via stack down to it. The stack's lower cuts lie on the pin
and its pads keep to the cuts, so that a narrow pin such as a 0.29 um gate
strap takes a stack without touching its neighbours. A cut too large for the
pin, such as a TopVia1 on that strap, spreads over the end square, and the
pads from there up take the square's size. Where the pin's instance already
joins it to the path's metal under the whole end square, through its own
cuts, the path lands on that metal and draws no stack, as it does on the
dummy top plates that a MIM array ties to its bottom plate. Instance metal
that the instance's cuts join to a pin counts as the net's own, on every
layer.

Each new shape keeps the space that the kit's rules give for its width and
run, the wide-line rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR included. The
net's own pins and the instance metal joined to them don't count as
obstacles. A route is drawn only once all of it is clear. When no row and
no column give a clear route, the build stops with the net's name and the
first blocker it met, which is an instance or an earlier net.
``designs/nmos_pair_routed.toml`` is the test cell that signoff holds to
this, two nmos devices on different rows with four nets between them.

The tiler refuses two instances whose bounding boxes overlap. It doesn't
check the space between instances that touch or nearly touch, which
signoff's DRC judges.

Every port is labelled once, on the first instance pin that carries it. The
label is the pin's shape on the pin purpose of its layer, with a text of the
port's name on the pin and text purposes, such as Metal2.pin and
Metal2.text.

The placement grid
==================

Slots count steps of the kit's placement grid, 0.48 um across and 0.42 um
up. The tiler orients the instance first and then moves it so that the lower
left corner of its bounding box lands on the slot, at 0.48 um times x and
0.42 um times y. The bounding box holds everything the primitive draws, ring,
implant and well included. Slots may be negative. A cell's size is not a
whole number of steps, so the next slot along must be past the cell's far
edge. mirror1to4, for instance, is 59.34 um wide, so an instance to its right
needs a slot x of at least 124.

The 1:4 mirror
==============

mirror1to4 is one current_mirror instance with 4 reference units and a
ratio of 4, so 16 output units. Each unit is two fingers of 4 um by 1 um.

.. code-block:: toml

   [cell]
   name = "mirror1to4"
   kit = "ihp-sg13g2"
   ports = ["IN", "OUT", "VSS"]

   [[instance]]
   name = "X1"
   primitive = "current_mirror"
   slot = [0, 0]
   parameters = { w = 4.0, l = 1.0, reference_units = 4, ratio = 4 }
   pins = { IN = "IN", OUT = "OUT", VSS = "VSS" }

The instance keeps the default orientation R0 and sits on slot 0, 0, so the
cell's lower left corner is at the origin. Each terminal is on the net of
the same name, and those three nets are the ports. A single instance needs
no strap, so the description has no ``[[net]]`` table.

These figures come from one run of ``klayout -zz -r tools/build_cell.py``,
the command that ``make`` runs, on this description.

.. list-table::
   :header-rows: 1

   * - file
     - what the build wrote
   * - ``build/gds/mirror1to4.gds``
     - top cell mirror1to4 of 59.34 um by 6.015 um holding one placed
       mirror1to4_X1, with Metal2 pins and labels IN, OUT and VSS on the
       three bands
   * - ``build/netlist/mirror1to4.spice``
     - ``.subckt mirror1to4 IN OUT VSS`` with 22 sg13_lv_nmos lines. XX1_U0
       to XX1_U19 are the units with w=8u l=1u ng=2, the drains of U2, U7,
       U12 and U17 on IN and the others on OUT. XX1_D0 and XX1_D1 are the
       dummies with w=4u l=1u ng=1 and every terminal on VSS.
   * - ``build/records/mirror1to4.json``
     - the same 22 devices with the dummies marked, the three port pins and
       a ring of 59.28 um by 5.955 um tied to VSS
   * - ``build/lef/mirror1to4.lef``
     - macro mirror1to4 of 59.34 um by 6.015 um with the Metal2 pins IN and
       OUT of use SIGNAL and VSS of use GROUND, and the rest of Metal1 and
       Metal2 as obstructions

The reference units U2, U7, U12 and U17 give the row the order
BBABBBBABBBBABBBBABB.

Errors
======

The build prints the first fault and stops. A fault in the description
itself starts with the file's path and names the field, as in this line
from the build of a test description.

.. code-block:: text

   error: tests/cases/descriptions/missing_fingers.toml: instance M1.parameters: missing field 'fingers'

An instance is named by its ``name`` once that is read, and by its place
from 0, as ``instance[0]``, before. The table gives each message after the
path. Every message below was printed by the reader or the build at this
revision.

.. list-table::
   :header-rows: 1

   * - cause
     - message
   * - the file is missing
     - ``no such description``
   * - the file is not TOML
     - ``not valid TOML (Expected ']]' at the end of an array declaration
       (at line 6, column 11))``
   * - a required field is missing
     - ``cell: missing field 'kit'``
   * - a parameter is missing
     - ``instance M1.parameters: missing field 'fingers'``
   * - a terminal has no net
     - ``instance M1.pins: missing field 'B'``
   * - a field has the wrong type
     - ``instance M1.parameters.fingers: expected int, got 'eight'``
   * - a slot is not two integers
     - ``instance M1.slot: expected two whole grid steps, got [2.5, 3]``
   * - an orientation is unknown
     - ``instance M1.orientation: expected one of R0, R90, R180, R270, MX,
       MY, got 'R45'``
   * - a primitive is unknown
     - ``instance M1.primitive: unknown primitive 'bjt'``
   * - a parameter is not one of its choices
     - ``instance M1.parameters.type: expected one of nmos, pmos, got
       'nfet'``
   * - a number is zero or negative
     - ``instance M1.parameters.fingers: must be positive, got 0``
   * - a length is not whole nanometres
     - ``instance M1.parameters.w: 2.0005 um is not a whole number of
       nanometres``
   * - a parameter is unknown
     - ``instance M1.parameters.m: unknown parameter``
   * - a terminal is unknown
     - ``instance M1.pins.X: mosfet has no terminal X``
   * - a port is on no pin
     - ``cell.ports: port VDD is on no instance pin``
   * - a net names an unknown instance
     - ``net S.pins: expected INSTANCE.TERMINAL, got 'M2.S'``
   * - a field is unknown, such as a misspelt ``orientaton``
     - ``instance M1.orientaton: unknown field``
   * - a table is unknown, such as ``[[nets]]``
     - ``nets: unknown field``

A size that a primitive refuses is found when the build draws it. The
message starts with the path too and names the instance and the parameter.

.. list-table::
   :header-rows: 1

   * - cause
     - message
   * - a finger too narrow for its bands
     - ``instance M1: parameter w is 0.81 um, and a finger must be at least
       0.82 um wide on a 10 nm grid to hold 2 strap bands``
   * - a gate too short
     - ``instance M1: parameter l is 0.12 um, and a gate length must be at
       least 0.13 um on a 10 nm grid``
   * - an odd finger count on the device
     - ``instance M1: parameter fingers is 7, and an odd count leaves the
       source on one end only``
   * - a mirror finger too narrow
     - ``instance X1: parameter w is 1.34 um, and a finger must be at least
       1.35 um wide on a 10 nm grid to hold 3 strap bands``
   * - a reference count with no common centroid
     - ``instance X1: parameter reference_units is 3, and 3 reference units in
       6 slots have no common centroid``
   * - a MIM unit side too short
     - ``instance X1: parameter w is 2.39 um, and a unit side must be at
       least 2.4 um on a 10 nm grid, so that its top plate holds two Vmim cuts
       across and meets TM1.a``
   * - a MIM unit larger than the kit's largest
     - ``instance X1: parameter w is 75.01 um, and a unit of 75.01 um by 75 um
       is over the 5625 um2 of MIM.g``
   * - an odd column count in the MIM array
     - ``instance X1: parameter columns is 3, and only an even count mirrors
       half A onto half B``
   * - an odd row count in the MIM array
     - ``instance X1: parameter rows is 5, and only an even count gives both
       halves one centroid``
   * - a resistor unit too narrow
     - ``instance R1: parameter w is 0.495 um, and an rppd unit must be at
       least 0.5 um wide on the 5 nm grid``
   * - a bend in an rsil unit
     - ``instance R1: parameter bends is 1, and an rsil unit takes none, as its
       PCell draws no bends``

An unknown kit and a layout that the tiler can't draw stop the build in the
same way, with the path first.

.. list-table::
   :header-rows: 1

   * - cause
     - message
   * - the kit is unknown
     - ``cell.kit: unknown kit 'nokit', this library knows ihp-sg13g2``
   * - no clear route for a net
     - ``net D can't be routed: its trunk is blocked by instance M3``, or
       ``its branch from pin M1.D is blocked by instance M3``
   * - a pin too small for the first cut of its stack
     - ``net G can't be routed: pin M1.G: no Via1 cut fits in 500 by 280
       nm``
   * - a net asks for a layer that the tiler doesn't route on
     - ``net D asks for Metal3, and the tiler routes on Metal2, Metal4,
       TopMetal1, TopMetal2``
   * - a net names a terminal that the instance lacks
     - ``net D names no pin M2.X``
   * - a net lists a pin of another net
     - ``net D joins pin M2.S, which carries net S``
   * - a route is narrower than its metal's least width
     - ``net D asks for a 199 nm route, under the 200 nm least width of
       Metal2``
   * - a route width is off the grid
     - ``net D asks for a 302 nm route, off the 5 nm grid``
   * - an RF path leg off the axes
     - ``RF net RF turns off the axes between (1, 10) um and (21, 12) um``
   * - two instances overlap
     - ``instances M1 and M2 overlap``

The reader takes layers for a net that the tiler refuses, so such a net
passes the reader and stops the build. It also doesn't compare the
cell's name with the file's name.
