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
multi-finger device and the current mirror declare a guard ring and end
dummies.

.. list-table::
   :header-rows: 1

   * - attribute
     - item
     - what must hold
   * - ``GUARD_RING``
     - guard ring
     - Every gate lies in the hole of a closed ring of tap Activ. The ring's
       Metal1 is closed around the same gates, it has contacts on each of
       its four sides beside the hole, and it is ptap around nmos and ntap
       around pmos. A cell of two rows may give each row its own ring.
   * - ``END_DUMMIES``
     - end dummies
     - The first and the last gate of each transistor row are dummies,
       gates whose poly is joined to the net of their ring.
   * - ``COMMON_CENTROID``
     - common centroid
     - Besides the dummies the instance has exactly two gate nets, and the
       area-weighted centroids of their gates lie within one placement grid
       step, 0.48 um in x and 0.42 um in y.

A gate is GatPoly over Activ, and tap Activ is Activ that no GatPoly
crosses. The nets come from KLayout's netlist extraction over GatPoly, the
Activ outside the gates, Cont, Metal1, Via1, Metal2, Via2 and Metal3. The
mirror's reference and output units share one gate net, so the centroid item
can't tell them apart and the mirror doesn't declare it.

A passing cell prints one line. Each failure prints as ``CELL: instance
NAME: item: what failed``, with its place in micrometres in the top cell,
and the check then exits with 1. A missing description, a missing or
unreadable GDS and an instance cell that the GDS lacks or doesn't place
once in the top cell fail in the same way. The two faults
``guard_ring_removed`` and ``dummy_removed`` in
``signoff/primitives.toml`` must make the check fail.

Test cells
==========

Ten test cells span the sizes that the two primitives accept. signoff's drc
and lvs hold each of them, and its pex extracts each with wire resistance.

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
