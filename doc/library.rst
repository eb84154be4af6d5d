========================
The library's primitives
========================

Each primitive draws one cell in KLayout and returns a record of its cell,
its pins, its devices and the outer size of its guard ring. The netlister
writes exactly the devices in the record, dummies included, so the layout
and the schematic that LVS holds it to come from one source.

The finger row
==============

The multi-finger device and the current mirror share one row builder in
``rfcells/cells/mosfet.py``. The row is one sg13_lv_nmos or sg13_lv_pmos
PCell from SG13_dev with two more fingers than the design asks for. The two
end fingers are dummies. Their gates are tied to the bulk net and their outer
strips to the net of the strip beside them, so each dummy has its drain and
source on one net and its gate off. We flatten the PCell and delete its pin
shapes, because they label the PCell's own source and drain order, which our
strips don't keep.

Our own layers add the rest.

* A poly bar above the Activ joins the real gates, with contacts and a Metal1
  bar over it. The dummy gates have their own poly pads below the Activ and
  reach the ring on Metal1.
* Each net of the source and drain strips has a Metal2 band across the row,
  inside the Activ's height. Each strip is widened to hold a Via1 column
  where it crosses its own band. The bands are spaced 0.24 um apart, the wide
  Metal2 spacing, and each must hold a via with its end enclosure, so a
  finger is at least 1 um wide.
* Where the gate is on a band's net, as in the mirror's diode-connected
  reference, that band lies on top and Metal2 risers join it to the gate bar.
* A band on the bulk net is tied to the ring's sides with Via1 arrays.
* The guard ring is a closed, contacted ring of 0.3 um Activ and Metal1, in
  pSD around nmos and inside NWell around pmos, 0.3 um outside the row's
  poly, implant and Metal1.

The current mirror
==================

The mirror is a finger row of two-finger units. A unit's two fingers share
its drain strip, and neighbouring units share a source strip on VSS. The
reference units (A) sit symmetrically about the middle of the row among the
output units (B), so both sides have one centroid. The 1:4 test cell with 4
reference units has the order BBABBBBABBBBABBBBABB.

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

Results
=======

These figures come from ``signoff run signoff/primitives.toml``, which
extracts the three test cells with wire resistance and runs
``benches/mirror.sp`` on the extracted mirror.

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
     - 0.023

Over 20 mismatch samples at tt, mirror_mismatch reads at most 1.45 % (sample
9) against its limit of 3.0 %.
