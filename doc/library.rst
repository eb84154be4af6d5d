========================
The library's primitives
========================

Each primitive draws one cell in KLayout and returns a record of its cell,
its pins, its devices and the outer size of its guard ring. The netlister
writes exactly the devices in the record, dummies included, so the layout
and the schematic that LVS holds it to come from one source.

A primitive is one file in ``rfcells/cells/`` with its terminals, its
parameters and its ``build()``, and one line in the table of primitives in
``rfcells/cells/__init__.py``. The description reader and the tiler both take
the primitive from that table. The reader turns every length from micrometres
into whole nanometres, and ``build()`` receives the kit that the description
names, so no cell imports a kit module. "Cell descriptions" explains how a
cell is described.

The finger row
==============

The multi-finger device, the current mirror and the matched pairs share one row builder, the
``FingerRow`` of ``rfcells/cells/mosfet.py``. It draws in six steps.

1. The PCell row. One sg13_lv_nmos or sg13_lv_pmos PCell from SG13_dev holds
   two more fingers than the design asks for. We flatten it and delete its pin
   shapes, because they label the PCell's own source and drain order, which
   our strips don't keep.
2. The strips. Each net of the source and drain strips has a Metal2 band
   across the row, inside the Activ's height, with the first net on top. Each
   strip is widened to hold a Via1 column where it crosses its own band.
3. The gate bars. Poly over each run of fingers on one gate net, with
   contacts, joins those gates, and a Metal1 bar over all real fingers joins
   the runs. The first gate net has its bar above the Activ. A row with a
   second gate net, as in the matched pairs, has that net's bar below the
   Activ, beside the dummy pads.
4. The dummy pads. The two end fingers are dummies. Their gates have their
   own poly pads below the Activ and reach the ring on Metal1, so each dummy
   has its gate on the bulk and its drain and source on the net of the strip
   beside it.
5. The ring. A closed, contacted ring of Activ and Metal1 surrounds the row,
   in pSD around nmos and inside NWell around pmos. Where the gate is on a
   band's net, as in the mirror's diode-connected reference, Metal2 risers
   join that band to the gate bar.
6. The band ties. A band on the bulk net is tied to the ring's sides with
   Via1 arrays.

Every offset follows from a kit rule or from the shape beside it.

.. list-table::
   :header-rows: 1

   * - size
     - value
     - where it comes from
   * - via landing
     - 0.29 um
     - a Via1 (V1.a) with the end enclosure of Metal1 and Metal2 (V1.c1,
       M2.c1) on both sides, the least band, riser and gate bar
   * - band space
     - 0.24 um
     - M2.e, because a band runs the whole row
   * - least finger width
     - 0.82 um for two bands, 1.35 um for three
     - the bands' via landings and the spaces between them
   * - gate bar
     - 0.18 um above the Activ
     - one Metal1 space (M1.b) from the strips, a via landing high, its
       contacts centred and its poly around them by Cnt.d
   * - dummy pad
     - 0.18 um below the Activ
     - one Metal1 space from the strips, the contact M1.c1 inside the Metal1
       and Cnt.d inside the poly
   * - ring width
     - 0.3 um
     - one contact (Cnt.a) with its Activ enclosure (Cnt.c) on both sides
   * - ring margin
     - 0.21 um
     - the widest of Act.b, pSD.c1 with pSD.d, M1.b and Gat.d
   * - pmos implant
     - 0.18 um around the row
     - pSD.c
   * - NWell
     - 0.31 um around the ring
     - NW.c

The bands share the Activ's height equally on the 5 nm grid, and the lowest
band takes what is left, so the bands and their spaces fill the Activ
exactly. A finger narrower than its bands need, a gate length under 0.13 um or
off the 10 nm grid, and an odd finger count on the device are refused with
the parameter's name.

The current mirror
==================

The mirror is a finger row of two-finger units. A unit's two fingers share
its drain strip, and neighbouring units share a source strip on VSS. The
reference units (A) sit symmetrically about the middle of the row among the
output units (B), so both sides have one centroid. The 1:4 test cell with 4
reference units has the order BBABBBBABBBBABBBBABB. A reference count that
leaves no common centroid is refused.

The matched pairs
=================

Both pairs are finger rows of two-finger units, like the mirror, but devices
A and B have their own gates. A's gate bar lies above the row and B's below
it, each with a Via1 and a Metal2 pad in its middle, placed one Metal2 space
(M2.b) from the nearest band. The pad is long enough for Metal2's least area
(Mn.d). The drains DA and DB and the common source S each have a band.

.. list-table::
   :header-rows: 1

   * - primitive
     - order
     - fingers of each device
   * - interdigitated_pair
     - ABAB, so B's centroid lies one unit to the right of A's
     - a multiple of 2
   * - common_centroid_pair, one row
     - a half and its mirror image, ABBA for two units and ABABBABA for four
     - a multiple of 4
   * - common_centroid_pair, two rows
     - A then B in the lower row, B then A in the upper row
     - a multiple of 4

In two rows the upper row is the lower one mirrored about its gate bars and
drawn in B-then-A order, and one ring surrounds both. The two rows' A bars
meet in the middle and form one Metal1 block with A's pad on it. B's bars lie
at the top and the bottom and are joined by a Metal3 strap over the middle of
the cell. DA, DB and S are joined between the rows by Metal3 straps with Via2
arrays on their bands, S on both sides of B's strap and the drains one step
further out on either side.

The resistor row
================

The resistor is a row of equal rppd or rsil units from the kit's PCells in
SG13_dev, joined in series on Metal1 inside a ptap guard ring tied to B. The
``UnitRow`` of ``rfcells/cells/resistor.py`` draws it, and it takes any list
of nodes to bring out on Metal2, so that a ladder can tap every node of the
same row. It draws in five steps.

1. The unit. One PCell of the asked w, l and bends holds one unit, with its
   poly space ps at the kit's least, 0.18 um. The l is the PCell's l, the
   length of each straight stripe, so a unit with b bends has b + 1 stripes.
   We flatten a copy at each place in the row and delete the PCell's Metal1
   pin shapes, which mark its own PLUS and MINUS.
2. The row. A row of more than one unit has a dummy unit of the same size at
   each end. Neighbours stand the PCell's own stripe space apart, as the
   stripes of a bent PCell do, so their implant and blocks merge. With more
   than one bend the PCell moves its contacts out past the bends, and for an
   odd count its SalBlock then reaches round the moved contact. Such units
   stand one SalBlock space (Sal.b) apart outside their whole extent instead.
3. The joins. A Metal1 bridge joins each unit's last head to the next unit's
   first. Straight units and units with an even bend count have their heads
   at opposite ends, so the joins alternate between the bottom and the top of
   the row. An odd count puts both heads at the bottom, where every join
   then lies.
4. The ring. A closed ptap ring surrounds the row, and the PLUS head of
   each dummy runs out on Metal1 to the ring's side beside it.
5. The pins. Metal2 covers the free head of the first and of the last real
   unit, with a row of Via1 along the head, and runs out across the ring to
   the cell's edge as PLUS and MINUS.

.. list-table::
   :header-rows: 1

   * - size
     - value
     - where it comes from
   * - poly space ps
     - 0.18 um
     - the kit's least, rppd_minPS and rsil_minPS in the PCells' technology
       values
   * - unit pitch
     - w + 0.18 um for a straight unit
     - the unit's poly and ps, or its Metal1 heads and M1.b if those are
       wider
   * - pitch of units apart
     - the unit's extent and 0.42 um
     - Sal.b, which is wider than the pSD and EXTBlock spaces
   * - ring margin
     - 0.34 um
     - the widest of EXTB.c and pSD.b, each with the ring's own implant
       (pSD.c1), Sal.d, Act.b and M1.b
   * - Via1 row
     - 0.05 um clear of the head's ends
     - V1.a, V1.b and V1.c1

Each unit is one device line with the model's pins 1, 2 and bn, where 1 is
the PCell's PLUS head, and with w, l, ps and b. A bent unit keeps the PCell's
l, because the model adds the bends itself. Magic measures the bent test
unit as one strip of 16.36 um, which would simulate about 12 % high, and
signoff's extracted netlist keeps the schematic's l=4u b=2 ps=0.18u.

The builder refuses a width or stripe length under the kit's least of 0.5
um or off the 5 nm grid, a bend count below 0 or above 100, any bend in an
rsil unit, whose PCell draws none, a row of no unit and a kind other than
rppd and rsil.

Each dummy is tied to the ring at its PLUS head only, and its other head
stays open, so its body sits at the ring's potential through itself. Magic
extracts a resistor whose two heads share a net as one terminal with a
made-up size. For a dummy with two bends, tied at both heads, it gave
w=-2.17 um in one run and 8.51 um in the next, and signoff's LVS stops on a
size under zero before it drops shorted dummies. Tied at one head, each
dummy comes out as a device of its drawn size, l=16.36 um and w=1 um in
res_rppd_bent_row like the real units, and LVS compares it as one.

The MIM array
=============

The MIM array places cap_cmim units from the kit's cmim PCell on one grid,
``columns`` by ``rows`` active units inside a full ring of dummy units. The
active units form two halves, A and B, in a checkerboard, so the halves hold
the same number of units and share one centroid. All units sit on one Metal5
sheet, which is the common bottom plate C.

Each active top plate reaches a TopMetal1 track of its half through a short
stub, A to the channel on its left and B to the channel on its right. So each
channel between two columns holds a B track beside its left column and an A
track beside its right one. A's tracks rise to a bus above the array and B's
fall to a bus below it. B's stubs are A's mirrored about the array's vertical
centre line, and B's tracks and bus are A's turned half a turn about its
centre, so the wiring adds the same capacitance to C on both halves. An even
count of columns gives the mirror, and an even count of rows the common
centroid, so the builder refuses odd counts.

Each dummy's top plate runs out past its MIM, away from the array, and drops
to the sheet through a row of TopVia1, so both its plates are on C and LVS
drops it. We tie the dummies to C and not to a port of their own because the
sheet is already under them, so a tie is a few vias beside the dummy. A
separate dummy net would have to cross A's or B's tracks on TopMetal1, the
only metal above the sheet that the array uses.

Every offset follows from a kit rule, from the top plate that the PCell draws
or from the shape beside it. The values are those of the 10 um unit, whose
top plate overhangs the MIM by 0.04 um.

.. list-table::
   :header-rows: 1

   * - size
     - value
     - where it comes from
   * - least unit side
     - 2.4 um
     - two Vmim cuts (TV1.a) at the PCell's 0.84 um space with Mim.d on both
       sides, because the top plate of a single cut is 1.26 um wide, under
       TM1.a
   * - track and bus width
     - 1.64 um
     - TM1.a
   * - channel between columns
     - 8.28 um
     - two tracks with TM1.b between them, each clear of its column by the
       larger of TM1.b past the top plate and Mim.e past the MIM
   * - gap between rows
     - 1.72 um
     - TM1.b between the top plates, at least Mim.e from a top plate to the
       next MIM and Mim.b between MIMs
   * - dummy tie
     - 1.65 um past the MIM
     - a TopVia1 row (TV1.a) at Mim.c and one Metal5 space (Mn.b) past the
       MIM, inside the TopMetal1 by TV1.d
   * - sheet margin
     - 1.33 um
     - the dummy tie's TopVia1 row with its Metal5 enclosure (TV1.c)
   * - bus
     - TM1.b past the dummy ties
     - TM1.b

A unit side under 2.4 um or off the 10 nm grid, a unit larger than the
5625 um2 of MIM.g, and an odd count of columns or rows are refused with the
parameter's name.

Ports
=====

.. list-table::
   :header-rows: 1

   * - primitive
     - terminal
     - layer
     - what it is
   * - mosfet
     - D, S
     - Metal2
     - drain and source bands across the cell
   * - mosfet
     - G
     - Metal1
     - gate bar inside the ring
   * - mosfet
     - B
     - Metal1
     - the guard ring, VSS for nmos and VDD for pmos
   * - current_mirror
     - IN
     - Metal2
     - reference drain and every gate
   * - current_mirror
     - OUT
     - Metal2
     - output drains
   * - current_mirror
     - VSS
     - Metal2
     - sources, tied to the ring
   * - interdigitated_pair, common_centroid_pair
     - DA, DB, S
     - Metal2
     - drain bands of A and B and the common source band
   * - interdigitated_pair, common_centroid_pair
     - GA, GB
     - Metal2
     - pads on the gate bars of A and B
   * - interdigitated_pair, common_centroid_pair
     - B
     - Metal1
     - the guard ring
   * - resistor
     - PLUS, MINUS
     - Metal2
     - the free heads of the first and last real units, out to the cell's
       edge
   * - resistor
     - B
     - Metal1
     - the guard ring, which also holds one head of each dummy
Thirteen test cells span the sizes that the three primitives accept.
signoff's drc and lvs hold each of them. Its pex extracts the transistor
cells with wire resistance and the resistor cells with capacitance only,
because Magic's resistance extraction can fail on cells with no MOS.
   * - mim_array
     - A
     - TopMetal1
     - bus above the array, the top plates of half A
   * - mim_array
     - B
     - TopMetal1
     - bus below the array, the top plates of half B
   * - mim_array
     - C
     - Metal5
     - left edge of the sheet, the common bottom plate and every dummy

The layout check
================

``make layout-check`` runs ``python -m rfcells.checks.layout`` on every
description in ``designs/`` once the layouts are built, and ``make check``
runs it before signoff. For each instance it reads the placed cell from
``build/gds/NAME.gds``, flattens it into the top cell's coordinates and
judges the drawn shapes only, so neither the description's parameters nor
the record can stand in for the layout.

A primitive declares what the check must find with module attributes, and
an instance is checked only for the items its primitive declares. The
multi-finger device, the current mirror, both pairs and the resistor row
declare a guard ring and end dummies, and the common-centroid pair declares
its centroid too. The MIM array declares none.

.. list-table::
   :header-rows: 1

   * - attribute
     - item
     - what must hold
   * - ``GUARD_RING``
     - guard ring
     - Every gate and resistor body lies in the hole of a closed ring of tap
       Activ. The ring's Metal1 is closed around the same shapes, it has contacts on each of
       its four sides beside the hole, and it is ptap around nmos and ntap
       around pmos. A cell of two rows may give each row its own ring.
   * - ``END_DUMMIES``
     - end dummies
     - The first and the last gate of each transistor row are dummies,
       gates whose poly is joined to the net of their ring. In a ring that
       holds more than one resistor body, the bodies at the ends of the row
       are dummies, each with a head on the ring's net and no head joined to
       another body.
   * - ``COMMON_CENTROID``
     - common centroid
     - Besides the dummies the instance has exactly two gate nets, and the
       area-weighted centroids of their gates lie within one placement grid
       step, 0.48 um in x and 0.42 um in y.

A gate is GatPoly over Activ, a resistor body is a PolyRes shape and its
heads are the GatPoly that touches it, and tap Activ is Activ that no
GatPoly crosses. The nets come from KLayout's netlist extraction over GatPoly, the
Activ outside the gates, Cont, Metal1, Via1, Metal2, Via2 and Metal3. The
mirror's reference and output units share one gate net, so the centroid item
can't tell them apart and the mirror doesn't declare it.

A passing cell prints one line. Each failure prints as ``CELL: instance
NAME: item: what failed``, with its place in micrometres in the top cell,
and the check then exits with 1. A missing description, a missing or
unreadable GDS and an instance cell that the GDS lacks or doesn't place
once in the top cell fail in the same way. The three faults
``guard_ring_removed``, ``dummy_removed`` and ``cc_order_mirrored`` in
``signoff/primitives.toml`` must make the check fail. The last repeats the
first half of the one-row order where it should mirror it, so pair_cc
becomes ABABABAB and its centroids part by one unit, 2.76 um.

Test cells
==========

Eighteen test cells span the sizes that the six primitives accept.
signoff's drc and lvs hold each of them. Its pex extracts the transistor
cells with wire resistance and the resistor and MIM cells with capacitance
only, because Magic's resistance extraction can fail on a cell with no MOS.

.. list-table::
   :header-rows: 1

   * - cell
     - what it is
     - area (um2)
   * - nmos2_min
     - two sg13_lv_nmos fingers of 0.82 um by 0.13 um, the least device
     - 9.70
   * - pmos2_min
     - two sg13_lv_pmos fingers of 0.82 um by 0.13 um
     - 16.30
   * - nmos8
     - eight sg13_lv_nmos fingers of 2 um by 0.5 um
     - 40.87
   * - pmos8
     - eight sg13_lv_pmos fingers of 2 um by 0.5 um
     - 54.78
   * - nmos16_long
     - sixteen sg13_lv_nmos fingers of 2 um by 5 um
     - 394.35
   * - pmos16_long
     - sixteen sg13_lv_pmos fingers of 2 um by 5 um
     - 489.26
   * - mirror1to1
     - 2 reference and 2 output units of two 1.35 um by 0.5 um fingers, the
       mirror's least finger width
     - 34.26
   * - mirror1to2
     - 2 reference and 4 output units of two 2 um by 1 um fingers
     - 83.11
   * - mirror1to4
     - 4 reference and 16 output units of two 4 um by 1 um fingers
     - 356.93
   * - mirror1to8
     - 2 reference and 16 output units of two 4 um by 2 um fingers
     - 552.30
   * - pair_cc
     - common-centroid pair in one row, eight sg13_lv_nmos fingers of 4 um by
       1 um for each device
     - 158.11
   * - pair_cc_rows
     - the same pair in two rows
     - 166.52
   * - pair_id
     - interdigitated pair of the same size
     - 158.11
   * - res_rppd
     - four rppd units of 1 um by 4 um in series, with a dummy at each end
     - 56.68
   * - res_rsil
     - four rsil units of 1 um by 10 um in series, with a dummy at each end
     - 106.64
   * - res_rppd_bent
     - one rppd unit of 1 um with two bends, three stripes of 4 um
     - 41.67
   * - res_rppd_bent_row
     - four such units in series, with a dummy at each end
     - 186.28
   * - mim
     - 4 by 4 cap_cmim units of 10 um by 10 um in two halves of 8, in a ring
       of 20 dummies
     - 8214.8

Results
=======

These figures come from ``signoff run signoff/primitives.toml``, which runs
``benches/mirror.sp`` on the extracted mirror1to4, the offset benches on
the extracted pairs and ``benches/mim.sp`` on the extracted mim. The offset benches feed 50 uA into each device with its
gate tied to its drain and print the difference of the two gate voltages in
millivolts. The other cells have no bench.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - mirror_ratio (%)
     - at most 1.0
     - 0.018
     - 0.015
     - 0.022

Over 20 mismatch samples at tt, mirror_mismatch reads at most 2.03 % (sample
16) against its limit of 3.0 %. The offset rows are standard deviations over
20 mismatch samples at tt, each against a limit of 2 mV. pair_cc_rows_offset
is our own row for the two-row pair, at the same limit.

.. list-table::
   :header-rows: 1

   * - row
     - sigma (mV)
     - samples from (mV)
     - to (mV)
   * - pair_cc_offset
     - 0.91
     - -1.45
     - 1.52
   * - pair_cc_rows_offset
     - 1.03
     - -2.45
     - 2.25
   * - pair_id_offset
     - 0.80
     - -1.70
     - 1.54

signoff draws the samples at tt only. ``signoff sim signoff/primitives.toml
BENCH --corner CORNER --samples 20`` at the other two corners gave these
figures, with the same draws and so the same worst samples.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - worst sample at tt
   * - pair_cc_offset, sigma (mV)
     - 0.911
     - 0.913
     - 0.911
     - 16, 1.52 mV
   * - pair_cc_rows_offset, sigma (mV)
     - 1.029
     - 1.029
     - 1.030
     - 5, -2.45 mV
   * - pair_id_offset, sigma (mV)
     - 0.796
     - 0.797
     - 0.794
     - 4, -1.70 mV
   * - mim_ratio, worst (%)
     - 0.086
     - 0.087
     - 0.086
     - 3

Without mismatch, ``signoff sim`` of pair_cc reads -0.0048 mV at tt, ss_hot
and ff_cold, the offset that the extracted wiring alone leaves.

The MIM bench drives C with 1 V at 1 MHz and holds A and B at ground through
ammeters, so each current gives the capacitance of one half to C, and the
plates' capacitance to the substrate drops out. signoff holds mim_ratio over
20 mismatch samples at tt only, where it reads at most 0.086 % (sample 3)
against its limit of 0.5 %. Without mismatch the halves are equal at every
corner, as ``signoff sim signoff/primitives.toml mim --samples 0`` printed
at each one.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - C_A and C_B (pF)
     - 1.2781
     - 1.3984
     - 1.1579
   * - ratio_err_pct (%)
     - 0
     - 0
     - 0

Magic extracts 65.35 fF of wiring from A to C and the same from B to C,
which is the difference between these figures and the units alone. On the
schematic netlist at tt the bench reads 1.2128 pF for each half, which is
8 units of 100 um2 at 1.5 fF/um2 and 40 um of edge at 0.04 fF/um.
``tests/test_mim.py`` holds that hand figure to 0.1 %.

No bench measures the resistor cells yet. A test compares the resistance
from PLUS to MINUS in an ngspice operating point of each built netlist, at
tt and 27 C with 0.1 V across, with a hand figure from the PCells'
technology values. A unit gives Rspec over its squares, (b + 1) l plus
(2 weff / kappa + ps) for each bend, all over weff = w + lwd, and Rzspec / w
and Rkspec at each head. Rkspec is 0 for both kinds in this kit.

.. list-table::
   :header-rows: 1

   * - cell
     - hand (ohm)
     - ngspice (ohm)
     - difference
   * - res_rppd
     - 4415.2
     - 4390.7
     - -0.56 %
   * - res_rppd_bent
     - 3826.6
     - 3804.3
     - -0.58 %
   * - res_rsil
     - 313.2
     - 310.5
     - -0.87 %

The model widens w by lwd twice, once in its own weff and once more through
the r3_cmc xw, where the PCells' formula widens it once, so ngspice reads
slightly low. The test allows 1.5 %. The bent unit netlisted with l one w
longer reads 19.6 % high, so the test would catch it.
