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

The multi-finger device and the current mirror share one row builder, the
``FingerRow`` of ``rfcells/cells/mosfet.py``. It draws in six steps.

1. The PCell row. One sg13_lv_nmos or sg13_lv_pmos PCell from SG13_dev holds
   two more fingers than the design asks for. We flatten it and delete its pin
   shapes, because they label the PCell's own source and drain order, which
   our strips don't keep.
2. The strips. Each net of the source and drain strips has a Metal2 band
   across the row, inside the Activ's height, with the first net on top. Each
   strip is widened to hold a Via1 column where it crosses its own band.
3. The gate bar. A poly bar above the Activ joins the real gates, with
   contacts and a Metal1 bar over it.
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
4. The ring. A closed ptap ring surrounds the row. Both heads of each dummy
   run out on Metal1 to the ring's side beside it, so LVS drops the dummies
   as shorted.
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
rppd and rsil. It also refuses an even bend count above 0 in a row with
dummies. Such a dummy has its heads at opposite corners, and Magic extracts
it, shorted, with a negative or far-off width, on which signoff's LVS stops.
A single bent unit has no dummy and passes.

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
   * - resistor
     - PLUS, MINUS
     - Metal2
     - the free heads of the first and last real units, out to the cell's
       edge
   * - resistor
     - B
     - Metal1
     - the guard ring, which also holds both heads of each dummy

Test cells
==========

Thirteen test cells span the sizes that the three primitives accept.
signoff's drc and lvs hold each of them. Its pex extracts the transistor
cells with wire resistance and the resistor cells with capacitance only,
because Magic's resistance extraction can fail on cells with no MOS.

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
   * - res_rppd
     - four rppd units of 1 um by 4 um in series, with a dummy at each end
     - 56.68
   * - res_rsil
     - four rsil units of 1 um by 10 um in series, with a dummy at each end
     - 106.64
   * - res_rppd_bent
     - one rppd unit of 1 um with two bends, three stripes of 4 um
     - 41.67

Results
=======

These figures come from ``signoff run signoff/primitives.toml``, which runs
``benches/mirror.sp`` on the extracted mirror1to4. The other cells have no
bench.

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
16) against its limit of 3.0 %.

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
