========================
The library's primitives
========================

Each primitive draws one cell in KLayout and returns a record of its cell,
its pins, its devices and the outer size of its guard ring. The netlister
writes exactly the devices in the record, dummies included, so the layout
and the schematic that LVS holds it to come from one source.

A primitive is one file in ``rfcells/cells/`` with its terminals, its
parameters and its ``build()``, and one line in the table of primitives in
``rfcells/cells/__init__.py``. The terminals are a fixed ``TERMINALS``
tuple, or a ``terminals(parameters)`` function where the parameters set
them, as the ladder's tap count does. The description reader and the tiler
both take the primitive from that table. The reader turns every length from
micrometres into whole nanometres, and ``build()`` receives the kit that the
description names, so no cell imports a kit module. "Cell descriptions"
explains how a cell is described.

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

The RF device
=============

The LNA's M1, M2 and M3 run on the kit's RF model (sg13_lv_nmos with
rfmode=1), which adds gate and substrate resistance and non-quasi-static
effects and takes its gate resistance with each finger contacted at both ends.
``rf_mosfet`` draws such a device. It is an nmos finger row whose gate bars
lie both above and below the Activ, so that the poly of every real finger runs
from one contacted bar to the other. The row keeps its two dummies, and every
row of the device sits inside one closed ptap ring that carries the text
rfnmos on TEXT drawing, in the middle of the ring's bottom side. Each row is a
device of its own in the record, so a device of k rows is written as k
instances, each with the row's ng (section Rows and gate resistance).

.. list-table::
   :header-rows: 1

   * - parameter
     - what it sets
   * - w
     - the width of one finger
   * - l
     - the gate length
   * - fingers
     - the real fingers of the device, dummies not counted
   * - rows
     - rows of equal fingers in the one ring, 1 unless given, each a device
       of at least 3 fingers

The two gate bars are joined by Metal3 gate straps, one every eight finger
pitches and at least one, each landing on every bar through a Metal2 pad with
two Via1 cuts and a Via2. Metal3 rails over the lowest and the highest bar
join the straps, each rail lying on a row of such pads with two Via2 cuts on
each (section Rows and gate resistance). The middle strap is the G pin, and
the drain and source keep their Metal2 bands as in the finger row. The lower
gate bar takes the place where the plain row takes its dummies' ties down to
the ring, so each dummy's gate pad is tied sideways on Metal1 to the ring's
left or right side. In a device of several rows the rows are stacked in the
same orientation, one poly, Metal1 or Metal2 space apart (the widest of Gat.b,
M1.e and M2.b). Source and drain straps join the rows' bands on Metal3, in
turn on both sides of each gate strap and one Metal3 space apart, over the
whole width of the rows.
A row of fewer than 3 fingers, a row count under 1 and a finger count that
does not divide into the rows are refused with the parameter's name. A row of
an odd count has its source on the left end and its drain on the right.

We keep the dummies. Each real finger then has the same neighbours as in any
other row of the library, and the layout check's end-dummy rule holds for the
RF rows too. The kit's own RF PCell draws a gate ring and no dummies. The
dummies cost some junction capacitance on the source, because their drain
and source strips are the source's.

The kit's LVS deck takes the merged ptap of the ring with its hole filled,
keeps it where it touches a text that reads rfnmos in any case, and makes
every nmos gate inside it an RF device, dummies included. The record
therefore writes rfmode=1 on the device and on every dummy of the ring, and
the netlister writes it on each of their lines. We ran the deck's extraction
(``run_lvs.py --net_only``) on rfnmos24. With the label it gave the device and
both dummies rfmode=1, and with the label deleted rfmode=0.

signoff's LVS does not hold rfmode. Run on copies of nmos8 with and without
the label and with and without rfmode=1 in the schematic, it passed all four
pairs. Its extraction writes every finger as a device of its own with
pre_layout=0 and copies rfmode from the schematic's device that the finger
matched, not from the label. The layout check's "RF rings" item holds the
label against the record instead, and the fault ``rf_label_removed`` must fail
it. The pending row ``open:tool:lvs_rfmode`` says so.

A closed ptap ring round an RF ring merges with it in the deck's marker, and
every nmos inside becomes an RF device. No cell may hold a closed ptap ring
that encloses an RF ring and anything else, the layout check refuses one, and
a tile that holds RF devices must not be enclosed in one. The rule reads per
library instance. The rows and dummies of one ``rf_mosfet`` share its ring,
and the layout check refuses an RF ring that holds gates of two instances of
the description.

Rows and gate resistance
------------------------

The kit's RF card gives each instance a gate resistance, PSP's RG, which the
operating point prints as rg. It is the poly and interface terms of one
finger divided by the finger count, plus a fixed offset rgo of 40 ohm that
the finger count does not divide. The offset is a noisy resistor in series
with the LNA's 50 ohm source. An RF device drawn as k rows, each its own Activ
with its own gate bars, is therefore recorded as k devices, and the netlister
writes one instance a row, which takes the offset to 40/k ohm. rfnmos200 is
written as four instances of 50 fingers, and rfnmos24_rows6 and
rfnmos24_rows8 hold M1's 24 fingers as 6 rows of 4 and 8 rows of 3. A row
holds at least 3 fingers, because the card adds 40 nm of charge length (dlq)
to an RF device with ng under 3, which raises its Cgg by about a third (the
single-finger form below).

The kit's LVS adds the widths of parallel devices and drops ng, rfmode and
pre_layout, so a drawing of one row matches a netlist of six rows. The layout
check's "RF rows" item counts the Activ rows of each RF device whose gates are
contacted on both sides, with the real gates of each, and holds them against
the record's devices with rfmode=1, one a row. The fault ``rf_rows_joined``
joins the first two rows of each RF device of several rows on one Activ, and
the layout check must fail on it.

The G pin is the middle Metal3 gate strap, and the rails feed every strap from
it. In a device of several rows the D and S pins are the Metal3 drain and
source straps nearest that gate strap, since they join every row, and a
device of one row keeps its Metal2 bands as pins. Before the rails, each strap met the bars through one Via1 and one Via2 at
each end, and signoff's extracted rfnmos24 read 13.1 ohm at its gate at tt,
against 4.1 ohm for its fingers as the extraction writes them. Magic's
extraction put 9.8 ohm of that in the gate feed, the middle strap's two via
stacks of 18.9 ohm each (9 ohm a cut) in parallel, and the two other straps
carried no current from the pin. With the feed's resistors shorted in a copy
of that extracted netlist, the gate read 3.3 ohm. With the rails it reads 4.2
ohm.

``benches/rf_gate.sp``, which ``benches/rf_gate.py`` writes, runs M1 in the
kit's netlist forms at 1.8 mA with its drain at 0.6 V, all with pre_layout=0:
one instance of 24 fingers, one instance a row for 6 rows of 4 and 8 rows of
3, and one instance a finger, the form of signoff's extraction. Each form
also stands with rfmode=0. It prints rg, the input resistance Re(1/Y) and Cgg
(the imaginary part of Y over omega) at 2.44 GHz, and the noise resistance
Rn, the input-referred noise voltage density over 4kT with the gate driven
from 0 ohm. The hand figure comes from ``python -m rfcells.gate_resistance``,
which reads rshg, rgo, rint, rvpoly, dlsil and the card's length and width
offsets from the RF card and ngcon and xgw from the kit's sg13_lv_nmos
subcircuit, and forms PSP's gate resistance of one instance of NF fingers of
W by L::

   RG = rshg (xgw + W / (3 ngcon)) / (ngcon L NF) + (rint + rvpoly) / (W L NF) + rgo

The table gives the figures at tt from ``signoff sim signoff/primitives.toml
rf_gate --corner tt --schematic``.

.. list-table::
   :header-rows: 1

   * - form
     - rg, hand (ohm)
     - rg, ngspice (ohm)
     - Re(1/Y) (ohm)
     - Cgg (fF)
     - Rn (ohm)
     - Rn with rfmode=0 (ohm)
   * - one instance of 24
     - 41.28
     - 41.28
     - 41.90
     - 93.1
     - 91.0
     - 40.7
   * - 6 rows of 4
     - 7.95
     - 7.95
     - 8.26
     - 93.5
     - 49.6
     - 40.7
   * - 8 rows of 3
     - 6.28
     - 6.28
     - 6.58
     - 93.5
     - 47.5
     - 40.7
   * - 24 single fingers
     - 2.95
     - 2.95
     - 4.11
     - 125.2
     - 43.3
     - 40.7

rg does not move with the corner, and the hand figure equals ngspice's to
1e-9 in every form at tt, ss_hot and ff_cold. ``tests/test_gate_resistance.py``
holds it within 10 % for every form at tt and at ss, so that a missing
division by the rows or a factor of 2 fails. Of the 1.28 ohm that one
instance carries besides the offset, 0.45 ohm is the poly term and 0.83 ohm
the interface term rint, which also stays with rfmode=0. "shuttle-rf-cells
architecture" (section Gate resistance and RF rows) names the poly term alone.
At ss_hot and ff_cold the forms read as follows.

.. list-table::
   :header-rows: 1

   * - form
     - Re(1/Y), ss_hot (ohm)
     - Cgg, ss_hot (fF)
     - Rn, ss_hot (ohm)
     - Re(1/Y), ff_cold (ohm)
     - Cgg, ff_cold (fF)
     - Rn, ff_cold (ohm)
   * - one instance of 24
     - 41.91
     - 89.0
     - 93.9
     - 41.87
     - 98.9
     - 87.2
   * - 6 rows of 4
     - 8.27
     - 89.3
     - 52.6
     - 8.27
     - 99.3
     - 45.7
   * - 8 rows of 3
     - 6.59
     - 89.4
     - 50.6
     - 6.59
     - 99.3
     - 43.7
   * - 24 single fingers
     - 4.14
     - 119.4
     - 46.4
     - 4.14
     - 134.7
     - 39.5

rfmode=1 raises Rn by about 1.24 times its rise in rg in every form and
corner, where a plain resistor in series with the gate raises Rn by its own
value. We have not found the cause of the extra quarter. The cell rfnmos24
stands in the same bench. Extracted by signoff, it reads 4.24, 4.22 and
4.34 ohm at tt, ss_hot and ff_cold, with Cgg of 146.5, 140.8 and 156.0 fF and
Rn of 44.8, 47.9 and 41.0 ohm.

Gate capacitance
----------------

The LNA is sized from its devices' gate capacitance, and the kit's cards
change it with the netlist's form. With pre_layout=0, which every extraction
writes, the cards shorten the overlap length (lov) by 9 nm and the charge
length (dlq) by 20 nm and expect the extractor to add the difference back. A
device written as one finger (ng below 3) with rfmode=1 gets 40 nm more charge
length, and signoff's extraction writes every finger so. rfmode=1 also puts a
gate resistance of 40 ohm (rgo) in series with each instance, whatever its
finger count.

``benches/rf_device.sp``, which ``benches/rf_device.py`` writes, biases each
RF test cell at its LNA current with its drain at 0.6 V, finds the gate
voltage by a DC sweep in 1 mV steps, and takes the gate admittance from an .ac
at 2.44 GHz with 1 V on the gate. Beside each cell it runs three kit devices
of the cell's size that belong to the bench alone: one instance a row with
pre_layout=1 as the cell's schematic writes it, the same with pre_layout=0,
and the fingers as one-finger devices with pre_layout=0, the form of
signoff's extraction. It prints Cgg as the imaginary part of the admittance
over omega and in series form, -1/(omega Im(1/Y)), with the input resistance
Re(1/Y). We quote the series form, which the gate resistance leaves whole. The hand figure comes from
``python -m rfcells.gate_capacitance``, which reads the oxide thickness, the
overlap length and the charge offsets from the kit's RF card and takes Cgs as
2/3 Cox W L with the overlap, Cgd as the overlap and Cgb as zero. It holds in
strong inversion, where ``tests/test_gate_capacitance.py`` holds it within
20 % of an .ac of one kit device, and it reads high at the LNA's currents,
because M1 and M2 sit in moderate and weak inversion there.

The table gives Cgg in fF from ``signoff sim signoff/primitives.toml rf_device
--corner C --schematic`` (schematic, pre_layout=0 and single fingers) and from
the same command without ``--schematic`` (extracted), and gm in mS from the
drain current at 1 MHz. The drain currents read 0.80, 1.60, 1.80 and 1.80 mA
in every run. rfnmos200 and its kit devices are written as four instances of
50 fingers, one a row.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - schematic, pre_layout=1
     - pre_layout=0 alone
     - single fingers, pre_layout=0
     - extracted
     - hand
     - gm, schematic
     - gm, extracted
   * - rfnmos3
     - tt
     - 19.6
     - 12.4
     - 17.5
     - 20.2
     - 22.1
     - 5.89
     - 5.81
   * - rfnmos3
     - ss_hot
     - 18.9
     - 12.0
     - 16.9
     - 19.7
     - 21.2
     - 5.31
     - 5.25
   * - rfnmos3
     - ff_cold
     - 20.6
     - 13.1
     - 18.4
     - 21.1
     - 23.0
     - 6.36
     - 6.28
   * - rfnmos6
     - tt
     - 38.8
     - 24.8
     - 34.9
     - 40.4
     - 44.1
     - 11.77
     - 11.63
   * - rfnmos6
     - ss_hot
     - 37.4
     - 23.9
     - 33.9
     - 39.3
     - 42.4
     - 10.63
     - 10.51
   * - rfnmos6
     - ff_cold
     - 40.8
     - 26.1
     - 36.8
     - 42.2
     - 46.0
     - 12.73
     - 12.56
   * - rfnmos24
     - tt
     - 143.1
     - 93.4
     - 125.2
     - 146.5
     - 176.5
     - 20.65
     - 20.51
   * - rfnmos24
     - ss_hot
     - 136.7
     - 89.3
     - 119.4
     - 140.8
     - 169.7
     - 19.49
     - 19.36
   * - rfnmos24
     - ff_cold
     - 152.4
     - 99.3
     - 134.7
     - 156.0
     - 183.8
     - 22.15
     - 21.98
   * - rfnmos24_rows6
     - tt
     - 145.3
     - 93.5
     - 125.2
     - 152.6
     - 176.5
     - 20.65
     - 19.88
   * - rfnmos24_rows6
     - ss_hot
     - 138.9
     - 89.3
     - 119.4
     - 147.0
     - 169.7
     - 19.49
     - 18.80
   * - rfnmos24_rows6
     - ff_cold
     - 154.6
     - 99.3
     - 134.7
     - 161.8
     - 183.8
     - 22.15
     - 21.27
   * - rfnmos24_rows8
     - tt
     - 146.1
     - 93.5
     - 125.2
     - 157.1
     - 176.5
     - 20.65
     - 19.27
   * - rfnmos24_rows8
     - ss_hot
     - 139.7
     - 89.4
     - 119.4
     - 151.6
     - 169.7
     - 19.49
     - 18.25
   * - rfnmos24_rows8
     - ff_cold
     - 155.5
     - 99.3
     - 134.7
     - 166.1
     - 183.8
     - 22.15
     - 20.59
   * - rfnmos200
     - tt
     - 1021.0
     - 687.7
     - 808.4
     - 975.6
     - 1471.0
     - 37.85
     - 37.43
   * - rfnmos200
     - ss_hot
     - 974.8
     - 657.0
     - 769.6
     - 936.9
     - 1414.0
     - 35.96
     - 35.58
   * - rfnmos200
     - ff_cold
     - 1092.9
     - 733.0
     - 879.3
     - 1046.0
     - 1532.0
     - 41.21
     - 40.71

On the schematic each cell's Cgg equals that of its pre_layout=1 kit device,
and rfnmos24's 143.1 fF at 1.8 mA (141.8 fF in the first form) and 93.4 fF with
pre_layout=0 agree with the 142 and 93 fF of "Design review of the
architecture", section Fourth reading, E1. The extracted figure stands near the
schematic's for M1 and M3 only by chance. The one-finger terms add 32 fF to
rfnmos24 and Magic's wiring adds 21 fF, where pre_layout=0 took 50 fF away.
The row cells' wiring adds 27 and 31 fF, because their source and drain straps
cross the gate bars between the rows.

.. list-table::
   :header-rows: 1

   * - cell at tt
     - Vgs (mV)
     - Id (mA)
     - gate input resistance, schematic (ohm)
     - the same, extracted (ohm)
     - Cgs, Cgd, schematic (fF)
     - Cgs, Cgd, extracted (fF)
   * - rfnmos3
     - 686
     - 0.80
     - 52.3
     - 29.4
     - 12.3, 7.0
     - 12.8, 5.4
   * - rfnmos6
     - 686
     - 1.60
     - 46.3
     - 13.9
     - 24.4, 13.7
     - 25.7, 10.9
   * - rfnmos24
     - 549
     - 1.80
     - 42.2
     - 4.2
     - 85.9, 52.8
     - 88.3, 42.5
   * - rfnmos24_rows6
     - 549
     - 1.80
     - 8.4
     - 5.3
     - 87.4, 54.1
     - 92.9, 48.8
   * - rfnmos24_rows8
     - 549
     - 1.80
     - 6.7
     - 6.0
     - 87.9, 54.6
     - 94.6, 51.4
   * - rfnmos200
     - 411
     - 1.80
     - 10.6
     - 2.0
     - 538.7, 429.4
     - 494.6, 362.1

The gate input resistance follows the netlist's form (section Rows and gate
resistance). One instance carries the whole 40 ohm offset, so rfnmos24 reads
42.2 ohm on its schematic, where its six and eight rows read 8.4 and 6.7 ohm.
signoff's extraction writes every finger as a device, which shares the offset
among the fingers, and its rfnmos24 reads 4.2 ohm. The extracted row cells
read 5.3 and 6.0 ohm, because their inner rows meet each gate strap through
one Via2. They also lose 3.7 and 6.7 % of gm against their schematics at tt,
where the one-row cells lose 0.7 to 1.2 %, because the source current of the
upper rows runs down the Metal3 source straps to the S pin on the lowest row.
Cgs and Cgd are what the gate sees, the gate current with 1 V on the source
and then on the drain.

What the sizing reads
~~~~~~~~~~~~~~~~~~~~~

While the LNA has no layout, ``rfcells/sizing/lna.py`` sizes it on the form
that signoff simulates, its schematic: one instance a row with its ng,
rfmode=1 and the schematic's pre_layout ("The LNA", section Sizing). The
figures below are for the first stage's retune on its extracted netlist
(issue 19). That retune reads each device's gate capacitance and resistance
from pre_layout=0 plus the extracted difference. It runs the device as the
block's extraction will write it, one instance a row with its ng, rfmode=1
and pre_layout=0, and adds the wiring of its row cell, the extracted figure less
the single-finger figure of the same run (``CELL_cgg_series_ff -
CELL_fingers_cgg_series_ff`` and ``CELL_rin_ohm - CELL_fingers_rin_ohm`` from
the extracted run of ``rf_device``). Both of those carry the one-finger
terms, so their difference is the layout's wiring alone, while the extracted
test cell alone would count the one-finger terms and the shared offset, which
the block's netlist does not carry. At tt that gives the figures below. The
rows of M1 and M2 are sizing variables, and the table gives the cells that
exist.

.. list-table::
   :header-rows: 1

   * - device
     - Cgg, one instance a row, pre_layout=0 (fF)
     - Cgg of the cell's wiring (fF)
     - Cgg that the retune takes (fF)
     - Re(1/Y), one instance a row, pre_layout=0 (ohm)
     - Re(1/Y) of the cell's wiring (ohm)
   * - M3, rfnmos6
     - 24.8
     - 5.4
     - 30.2
     - 45.9
     - -0.4
   * - M1, rfnmos24
     - 93.4
     - 21.2
     - 114.6
     - 41.9
     - 0.1
   * - M1, rfnmos24_rows6
     - 93.5
     - 26.9
     - 120.4
     - 8.3
     - 1.2
   * - M1, rfnmos24_rows8
     - 93.5
     - 31.0
     - 124.5
     - 6.6
     - 1.9
   * - M2, rfnmos200
     - 687.7
     - 166.2
     - 853.9
     - 10.4
     - 1.5

The wiring's share of Re(1/Y) is a small difference of two figures, and
rfnmos6's reads below zero, so it is good to a few tenths of an ohm. It holds
the source wiring too, which stands in series with the gate's input.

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

The ladder
==========

The ladder is the resistor row with every node brought out. ``ladder`` in
``rfcells/cells/ladder.py`` hands ``UnitRow`` the nodes BOTTOM, T1 to Tn and
TOP, all of them as taps, so a ladder of n taps has n + 1 real units, a
dummy at each end, the same ptap ring and a Metal2 pad over every join. T1
is the node one unit above BOTTOM. The builder refuses a ladder of no taps
and every unit size that the resistor refuses.

ladder15 is the reference ladder of the flash converter. It holds 16 rppd
units of 1 um by 4 um with no bend, the unit of res_rppd, so 15 taps divide
the reference into sixteenths. With straight units the joins alternate
between the two sides of the row, so the odd taps reach the top edge of the
cell and the even taps, BOTTOM and TOP reach its bottom edge. The cell is
22.8 um by 6.56 um.

.. list-table::
   :header-rows: 1

   * - port
     - layer and edge
     - what it is
   * - TOP
     - Metal2, bottom edge
     - high end of the reference
   * - BOTTOM
     - Metal2, bottom edge
     - low end of the reference
   * - T1, T3 to T15
     - Metal2, top edge
     - odd taps, Tk at k/16 of the reference above BOTTOM
   * - T2, T4 to T14
     - Metal2, bottom edge
     - even taps
   * - VSS
     - Metal1, bottom side of the ring
     - bulk of every unit and one head of each dummy

The kit's rppd mismatch model varies the sheet resistance by 1.5 % over the
square root of the unit's area in um2, and its width and length by 0.01 um
over the square root of its length and of its width. For our unit these
are 0.75 %, 0.49 % and 0.25 % of the body, 0.93 % together. The body is
1028 ohm of the unit's 1098 ohm, and the heads don't vary, so each unit
varies by s = 0.87 %. With independent units the error of tap k has a
standard deviation of s sqrt(k (16 - k) / 16) LSB, largest at T8 with 2 s =
0.017 LSB. The worst of the 15 taps follows the largest excursion of a
Brownian bridge, and the worst over 20 samples comes to about 0.05 LSB by
that estimate. The limit of 0.25 LSB is 14 standard deviations of T8, so
the unit of res_rppd leaves a wide margin and we kept it.

The bench ``benches/ladder.sp`` holds TOP at the supply, BOTTOM and VSS at
ground, reads the taps in an operating point and prints ``inl_lsb``, the
largest of abs(V(Tk) / LSB - k) over the 15 taps with LSB = V(TOP) / 16. It
also prints the current into TOP. These figures come from ``signoff sim
signoff/primitives.toml ladder --corner CORNER --samples 20`` and, without
mismatch, ``--samples 0`` at each corner. ``signoff run
signoff/primitives.toml --only drc,lvs,pex,spec`` gave the same 0.0508 LSB
at tt, where signoff draws the samples of the row ladder_inl, and passed
drc, lvs and pex on ladder15.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - current into TOP (uA)
     - 68.33
     - 58.92
     - 79.51
   * - supply over that current (kohm)
     - 17.56
     - 19.35
     - 15.85
   * - inl_lsb without mismatch (LSB)
     - 7.1e-6
     - 6.8e-6
     - 7.4e-6
   * - inl_lsb, worst of 20 samples (LSB)
     - 0.0508
     - 0.0513
     - 0.0502
   * - inl_lsb, best of 20 samples (LSB)
     - 0.0114
     - 0.0115
     - 0.0113

Sample 11 is the worst at each corner, because the samples take the same
draws. The model draws each unit's deviations about a mean of one standard
deviation rather than zero. That common part raises every unit by about
0.5 % and moves no tap, and the 20 samples at tt draw 67.59 to 68.25 uA, all
under the 68.33 uA without mismatch.

``tests/test_ladder.py`` runs the bench on the schematic netlist at tt
without mismatch, through spicelib, and holds every tap within 1e-4 LSB of
its sixteenth. It then makes one end unit 5 um or 3 um long in a copy of the
netlist. By the resistor cells' hand sum under "Results", such a unit
changes by delta = 258.4 / 1103.8 ohm either way, and the tap beside it
moves by 15 delta / (16 + delta) LSB. The test allows 10 %.

.. list-table::
   :header-rows: 1

   * - planted unit
     - hand (LSB)
     - ngspice (LSB)
     - worst tap
   * - R0, 5 um
     - 0.2163
     - 0.2163
     - T1
   * - R15, 5 um
     - 0.2163
     - 0.2163
     - T15
   * - R0, 3 um
     - 0.2228
     - 0.2227
     - T1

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

The spiral
==========

The spiral cell places the kit's inductor2 PCell from SG13_dev, a symmetric
octagon of nr_r turns of TopMetal2 with TopMetal1 crossovers, for the given
w, s, d and nr_r. We don't draw our own turns, because the kit's LVS deck
counts turns as separate TopMetal2 pieces and derives d from that count. The
PCell is converted to plain shapes in our cell, since a tool that loads the
kit's library would otherwise redraw it from its parameters and judge a
different spiral from the one written.

The PCell raises d to its least value for the given w, s and nr_r without a
word, and floors w and d to 10 nm and s to 5 nm. The cell measures what the
PCell drew across the marker's middle and refuses any size that came out
other than asked, with the parameter's name.

Two stubs continue the LA and LB pins straight down past the ring and end in
the pins p and m. A ptap ring stands ``clearance`` outside the inductor marker
and the pins, at least the 0.24 um of PWB.f, and ties the substrate to sub.
The ring has a 2 um gap in its top side. Closed, it would be a shorted turn
about 30 um outside the spiral's outer turn, and the current induced in it
would lower L and Q. The spiral therefore declares no guard ring to the
layout check. It declares its continuity instead, because the kit's deck
ignores TopVia2 inside the marker and so can't see an open spiral.

The shield
----------

With ``shield = true`` the cell draws a patterned ground shield of Metal1
under the turns and leads, so that the turns' electric field ends on grounded
metal and no current flows in the substrate's resistance. The shield is a
square inside the inductor marker, one strip gap in from its edges, cut along
both axes into four combs, one in each quadrant. Each comb's spine runs along
the quadrant's diagonal as a staircase of 7 um squares, one at every strip,
so that every edge is axis-aligned. Its strips leave the spine on both sides
and run out to the shield's edge. In the triangles above and below the centre
they are vertical and cross the turns' horizontal sides at right angles, and
in the triangles to the left and right they are horizontal. The four spines
meet only at a hub in the centre, and a gap of one strip gap runs along each
axis between neighbouring combs. One tie, 24 um square, joins the lower left
corner of the shield to the ptap ring, and strips that would come within a
strip gap of it are left out. The ring is open, so strips, spines, tie and
ring hold no closed loop round the turns' flux. The record's device carries
``shield=1``, which the netlister writes and signoff's LVS ignores while it
still holds w, s, d and nr_r against the kit's inductor2.

The kit module names the shield's sizes (``SHIELD`` in
``rfcells/kit/sg13g2.py``). The strips are 2 um wide and stand 1.34 um apart,
the least gap on twice the 5 nm grid that keeps their density at or under
M1.k's 60 %. With the spines, the hub and the tie, Metal1 covers 61.5 % of
spiral_8n_shielded's marker. M1.k bounds the density of the whole chip, and
signoff runs no density rule on our test cells, so no check judges the
shield's own. The spine's squares trade resistance against eddy loss. A wider
spine lowers the shield's resistance, while its eddy loss grows as the cube of
its width. The sum costs least with squares of 5 to 8 um for our 8 and 9 nH
spirals, and we draw 7 um.

The model
---------

The model lives in three places. ``rfcells/kit/inductor2.py`` holds the kit's
inductor2 PCell, its names, least sizes, grid and layers, and the geometry
that it draws. ``rfcells/spiral/`` holds the physics, the inductance in
``inductance.py`` and the loss, capacitance and pi model in ``pi_model.py``,
which take the kit's stack and materials through one ``Process``.
``rfcells/spiral_model.py`` writes ``models/inductor2.lib`` from them
(``make models/inductor2.lib``) and is the model's command line. R1 sits in series
with L1 from p to m, the feed-through capacitor across them, half the oxide
capacitance from each port to one substrate node, and the substrate's R and C
from that node to sub. ``shunt=0`` switches the oxide and substrate branches
off. ``shield=1`` takes the shielded spiral. Its oxide capacitance goes to the
shield, the resistor from the common node to sub is the shield's, and no
substrate capacitor remains.

The model takes the drawn geometry from the inductor2 PCell's code. Each
turn's pitch is w + s and one 10 nm grid step more. The outer turn's lower
edge lies 30 um above the marker's lower edge, and each lead runs from that
edge of the marker to the inner turn. Each TopVia2 array is square, with one cut for every 1.96 um of width.

L is the current-sheet expression for an octagon plus the two leads, and a
second formula checks it. Where the fill ratio lies from 0.1 to 0.6, L must
agree with the modified Wheeler expression within 5 %. The two expressions
differ by under 5 % from 0.062 to 0.62 and by 6 to 13 % beyond, so the range
keeps a margin inside the span where they agree. Outside it, L must agree
within 10 % with a segment sum over the drawn centre lines. From 1 to 8 nH the
model lies 2 to 5 % above the segment sum. That leaves room for the segment
sum's own error at the corners and crossovers, while a turn too many or a
diameter 10 % off still fails. Thin single loops differ by 10 to 28 %, and
there the current sheet is the one in error, because a single loop's segment
sum lies within 4 % of the formula for a circular loop. The check therefore
rejects them.

The series R is TopMetal2's and TopMetal1's sheet resistance from the kit's
ITF file over the turns, crossovers and leads, plus the TopVia2 arrays, at
2.44 GHz. The skin factor uses the effective thickness 2 delta (1 - exp(-t /
2 delta)), which is Yue and Wong's expression (Physical Modeling of Spiral
Inductors on Silicon, section on the series resistance) with both faces of the
strip carrying current. It gives 1.46 for TopMetal2 at 2.44 GHz. Their
one-face form gives 2.02 and so doubles R for the 3 um of aluminium. A
two-dimensional solution of the current in the turns' cross-section, skin and
proximity together, gives 1.32 to 1.57 for our spirals, and a test holds the
two-face form within 12 % of it.

The temperature coefficient of R at 2.44 GHz is fitted through 27 C and 85 C.
As the metal warms, its resistivity rises and the skin deepens, so R at
2.44 GHz rises less than the DC coefficient says. For TopMetal2 the fit gives
3106 ppm/K against the process specification's 3800 ppm/K at DC. The process
specification gives no coefficient for TopVia2, so the vias take TopMetal1's.

The turns of our spirals lie 2.1 um apart under 11.6 um of oxide, so the oxide
capacitance treats them as one sheet, the octagonal ring between d and the
outer diameter, with fringe at its inner and outer edges from Sakurai and
Tamaru (Simple Formulas for Two- and Three-Dimensional Capacitances). Each
lead adds its plate and both its edges over the oxide below its own metal.

The feed-through capacitance counts every square of side w where TopMetal1
passes under TopMetal2, at the crossovers and where the leads pass under the
outer turns, three for each crossover, over the oxide between the two metals.
The model puts all of it across p and m, as Yue and Wong do, although each
overlap sees only part of the port voltage. The self-resonance is therefore a
low estimate.

The substrate branch is the spreading resistance of a disc of the spiral's
outer area on a uniform half-space, R = rho / (2 D) with D the disc's
diameter. We don't use Yue and Wong's substrate conductance per area, because
it is a fitted constant that the kit does not give, while the spreading
resistance needs only the resistivity from the kit's process specification.
The hollow inside the turns changes little far below them. In a uniform
medium R C equals the resistivity times the permittivity, which gives C.

The shielded spiral's turns face the shield 9.73 um below them, the ITF's
oxide from TopMetal2 down to the top of Metal1, and its leads face it across
the oxide below their own metal. The oxide capacitance takes the same sheet
and fringe expressions at those heights, which raises it by about 13 % over
the plain spiral's. The shield's resistance is worked out from its drawn path.
The tie counts as one square of Metal1 and the tied spine runs from the tie's
inner corner to the centre, its width the staircase's mean with the strips'
stubs along its steps, 8.73 um for 7 um squares. Each comb's charge is taken
as spread evenly along its spine, so the tied spine carries it from the whole
shield at the tie and a quarter at the centre, and each other spine a quarter
at the centre and none at its end. Weighting each piece of spine by the square
of the charge beyond it gives the tie and 5/6 of one spine. The resistance
takes Metal1's coefficient of 3400 ppm/K (TC1RSMET1 in the SG13G2 Process
Specification, section 2.13). Spread as the turns lie over the strips, the
charge would give about 0.90 of a spine in place of 5/6, and so about 8 %
more resistance.

The eddy loss in the shield is an estimate and not part of the model
(``rfcells/spiral/eddy.py``). The field normal to the shield comes from the
centre lines by the Biot-Savart law, 11.44 um below the turns, and a thin
band of width a in a normal field B loses sigma t omega^2 B^2 a^3 / 24 per
length. The estimate leaves out the field of the eddy currents themselves,
which for the spines makes it high. For 1 A at 2.44 GHz and 27 C it gives the
figures below, beside the spiral's series resistance and the shield's. The
last column puts the estimate in series with the turns at 85 C, where Metal1's
lower conductivity lowers it, and takes the shield's resistance out, to show
what each costs. The
strips would reach 5 % of the series resistance at a width of 7.7 um on
spiral_8n_shielded and 7.5 um on spiral_lg_shielded, so the drawn 2 um keep
them far below it.

.. list-table::
   :header-rows: 1

   * - size
     - series R at 27 C (ohm)
     - shield R at 27, 85 C (ohm)
     - strips' eddy loss (ohm)
     - spines' eddy loss (ohm)
     - Q at 85 C, model, with eddy loss, with no shield R
   * - spiral_8n_shielded, 10, 2.1, 160, 5
     - 6.708
     - 2.236, 2.677
     - 0.021, 0.32 %
     - 0.059, 0.88 %
     - 11.31, 11.21, 11.50
   * - spiral_lg_shielded, 12, 2.1, 206, 4
     - 5.194
     - 2.517, 3.013
     - 0.018, 0.34 %
     - 0.037, 0.72 %
     - 12.57, 12.48, 12.86

The segment sum takes parallel pairs of segments in closed form. For the
other pairs it integrates along one segment by Gauss-Legendre quadrature on
nodes crowded towards both ends, because a corner shared by two segments makes
the integrand logarithmic there.

``python -m rfcells.spiral_model --size W,S,D,NR_R`` prints a size's L with
its second formula, its effective inductance at 2.44 GHz (Im Z over omega with
m and sub grounded), Q at -40, 27 and 85 C, its self-resonance at 85 C and its
oxide capacitance. ``--search NH`` ranks the sizes within 8 % of an inductance
three ways at 85 C, by Q, by self-resonance and by the smaller margin over the
rows ``spiral_q`` and ``spiral_srf``, and prints the five best of each.
``--effective`` makes the search take the effective inductance, and
``--shield`` takes every size shielded. The command reads the kit and both
bars from ``signoff/primitives.limits.toml``.

Test spirals
------------

The locked rows ``spiral_q`` and ``spiral_srf`` hold spiral_4n, the size of
the LNA's La. Our own rows hold spiral_1n4, the size of Ls, spiral_8n,
spiral_lg_plain and the shielded spiral_8n_shielded and spiral_lg_shielded to
the same bars. spiral_8n_shielded is spiral_8n with the shield.
spiral_lg_shielded is the shielded spiral of Lg's effective inductance, about
9 nH at 2.44 GHz, at w 12 um and s 2.1 um. Five turns at that width reach
13.7 nH already at the PCell's least d of 176.26 um, so it has four.
spiral_lg_plain is the plain spiral of the same width and turns with the same
effective inductance. The model's figures come from
``python -m rfcells.spiral_model --size``, with ``--shield`` for the shielded
cells.

.. list-table::
   :header-rows: 1

   * - cell
     - w, s, d (um), turns
     - L (nH)
     - modified Wheeler (nH)
     - Q at -40, 27, 85 C
     - self-resonance (GHz)
   * - spiral_1n4
     - 19, 2.1, 166, 2
     - 1.402
     - 1.410
     - 18.37, 14.65, 12.47
     - 16.73
   * - spiral_4n
     - 14, 2.1, 209, 3
     - 3.991
     - 4.016
     - 17.61, 14.49, 12.56
     - 8.87
   * - spiral_8n
     - 10, 2.1, 160, 5
     - 8.016
     - 8.002
     - 13.41, 11.32, 9.98
     - 6.25
   * - spiral_lg_plain
     - 12, 2.1, 224, 4
     - 7.469
     - 7.512
     - 13.79, 11.79, 10.48
     - 5.98
   * - spiral_8n_shielded
     - 10, 2.1, 160, 5
     - 8.016
     - 8.002
     - 16.99, 13.39, 11.31
     - 4.82
   * - spiral_lg_shielded
     - 12, 2.1, 206, 4
     - 6.806
     - 6.840
     - 18.87, 14.88, 12.57
     - 4.96

The extracted figures come from the spiral bench, ``signoff sim
signoff/primitives.toml spiral``, at each corner. The self-resonance is the
same at all three.

.. list-table::
   :header-rows: 1

   * - cell
     - Q at ff_cold
     - Q at tt
     - Q at ss_hot
     - self-resonance (GHz)
   * - spiral_1n4
     - 18.36
     - 14.64
     - 12.46
     - 16.56
   * - spiral_4n
     - 17.59
     - 14.47
     - 12.55
     - 8.81
   * - spiral_8n
     - 13.38
     - 11.29
     - 9.95
     - 6.21
   * - spiral_lg_plain
     - 13.76
     - 11.76
     - 10.45
     - 5.95
   * - spiral_8n_shielded
     - 16.95
     - 13.35
     - 11.28
     - 4.80
   * - spiral_lg_shielded
     - 18.82
     - 14.84
     - 12.54
     - 4.94

A spiral of 1 nH misses as well. With one turn it needs an outer diameter
of about 430 um, and the PCell's fill block over its marker then breaks
GFil.i, which the cell now refuses. With two turns its inner diameter sits at
the PCell's least and Q reaches 8.71 at 85 C (w 13.5, d 123). We therefore
test the LNA's smallest spiral, Ls at 1.4 nH.

No spiral near 8 nH meets both bars in this model, because its oxide
capacitance sets the self-resonance. The three records "8 nH test spiral,
attempt 1" to "attempt 3" in ``doc/records`` reach at best 7.13 GHz with Q
9.47 at 85 C, and ``--search 6`` finds 5.5 nH as about the largest that meets
both bars. Rows ``spiral_8n_q`` and ``spiral_8n_srf`` carry these records as
stretch rows, which every signoff run prints and which gate nothing.
signoff's lock takes no pending row that the locked list lacks, so the miss
can't stand in signoff/pending. Row ``spiral_lg_plain_srf`` carries the same
records.

The shielded spirals meet the Q bar at every corner and miss the
self-resonance bar by over a third, because the capacitance to the shield
reaches ground with no series resistance of the substrate in its way. The
records "Shielded test spirals, attempt 1" to "attempt 3" in ``doc/records``
find no shielded spiral near 8 or 9 nH that meets both bars, and 5 nH of
effective inductance as about the largest that does. Rows
``spiral_8n_shielded_srf`` and ``spiral_lg_shielded_srf`` are therefore
stretch rows, and rows ``spiral_8n_shielded_q`` and ``spiral_lg_shielded_q``
bind.

Plain and shielded
~~~~~~~~~~~~~~~~~~

The shield lowers the self-resonance and lifts the effective inductance of a
spiral of the same size, so we compare the two at equal effective inductance
at 2.44 GHz. The model's figures come from ``python -m rfcells.spiral_model
--size`` and the extracted ones from ``signoff sim signoff/primitives.toml
spiral`` at ff_cold, tt and ss_hot, whose temperatures are -40, 27 and 85 C.
The extracted oxide capacitance is the sum of the two oxide capacitors in
``build/extracted/CELL.spice``, beside which Magic adds 2.1 to 2.4 fF on the
stubs.

.. list-table::
   :header-rows: 1

   * - cell
     - w, s, d (um), turns
     - L, effective L (nH)
     - Q at -40, 27, 85 C, model
     - Q at ff_cold, tt, ss_hot, extracted
     - self-resonance, model, extracted (GHz)
     - oxide capacitance (fF)
   * - spiral_lg_plain
     - 12, 2.1, 224, 4
     - 7.469, 8.971
     - 13.79, 11.79, 10.48
     - 13.76, 11.76, 10.45
     - 5.98, 5.95
     - 252.9
   * - spiral_lg_shielded
     - 12, 2.1, 206, 4
     - 6.806, 8.971
     - 18.87, 14.88, 12.57
     - 18.82, 14.84, 12.54
     - 4.96, 4.94
     - 269.3
   * - spiral_8n
     - 10, 2.1, 160, 5
     - 8.016, 9.466
     - 13.41, 11.32, 9.98
     - 13.38, 11.29, 9.95
     - 6.25, 6.21
     - 212.5
   * - spiral_8n_shielded
     - 10, 2.1, 160, 5
     - 8.016, 10.757
     - 16.99, 13.39, 11.31
     - 16.95, 13.35, 11.28
     - 4.82, 4.80
     - 240.6

At Lg's effective inductance the shield raises Q at 85 C from 10.45 to 12.54
after extraction, by 20 %, on a spiral 18 um smaller across. It costs 1.0 GHz
of self-resonance, 16 fF more oxide capacitance and the Metal1
under the marker, which no other wiring may then use. At the same size,
spiral_8n_shielded gains 13 % in Q at 85 C and 14 % in effective inductance,
and loses 1.4 GHz of self-resonance. The shield pays on Lg, whose loss is the
largest passive share of the LNA's noise. On Ls at spiral_1n4's size the model
gives Q 12.75 at 85 C shielded against 12.47 plain, which is little, and on La
at spiral_4n's size it takes the self-resonance from 8.87 to 6.88 GHz, under
the locked bar, so La stays plain.

Extraction
----------

Magic has no inductor device, so ``rfcells/pex.py`` extracts the spiral
cells (``make build`` runs it on every description that places a spiral). It
copies the GDS, deletes TopMetal2, TopVia2 and TopMetal1 inside each
inductor marker, labels the PCell's pins with the record's nets, flattens
the copy and lets Magic extract R and C from the rest. Each spiral comes back as an inductor2
instance with ``shunt=0``, its sub pin on a net of its own, half its oxide
capacitance from each port to that net, and the substrate's R and C from
that net to the spiral's ground. The netlist goes to
``build/extracted/CELL.spice``, which signoff takes as the cell's extracted
netlist. The mutual inductance of every pair of spirals, from a segment sum
over the drawn centre lines, goes to ``build/extracted/CELL.coupling.toml``,
keyed by each spiral's port nets. The capacitance between a spiral and the
wiring beside it is not in the netlist. The transistors come back as
drawn, which "Transistors" below describes.

A shielded spiral comes back as an inductor2 instance with ``shield=1
shunt=0``, half its oxide capacitance to the shield from each port to a node
of its own, and the model's shield resistor, with Metal1's tc1, from that node
to the net of the ring that the shield's tie reaches. Magic extracts the
shield itself as VSS wiring, which carries no current of its own, so signoff
sees the capacitance once. pex refuses a spiral whose record says shielded
with no Metal1 under its marker, one with Metal1 there whose record says
plain, a shield in more than one piece, and a shield that reaches no tap
outside the marker, naming the instance each time.

Transistors
~~~~~~~~~~~

Magic writes one transistor for each finger, dummies included, and pex
writes each device of the record back as one instance, as the netlister
writes it. A ``mosfet`` instance is one device between two dummies, and an
``rf_mosfet`` instance is one device a row, each row between two dummies of
its own. Each instance carries its record's ng, its total width w, its l,
``rfmode=1`` where the record carries it and ``pre_layout=0`` on every MOS,
on the nodes of Magic's netlist, so that Magic's wiring R and C stay outside
the device. Resistors and MIM capacitors stay as Magic writes them.

ext2spice writes no positions, so pex pairs each of Magic's transistor
lines with the device of Magic's ``.ext`` (with resistance, its
``.res.ext``) that has the same nodes and size, and takes the position of
its gate from there. Each such gate must lie on one finger of the layout.
pex finds the fingers in the cell of each library instance, where a row is
one Activ region crossed by gates and the rows stack upwards. The
instance's devices that are no dummies go to its rows from the bottom, and
its dummies pairwise to the rows' ends. The drain of each finger is the
diffusion on Magic's net of the record's drain, and the record's nets are
tied to Magic's through the gates, the bulks, the dummies and the labelled
nets.

Magic's resistance extraction gives each finger's terminals their own
sub-nodes, and one row's fingers may sit on several sub-nodes of one net.
The row's instance then takes the sub-node that most of its fingers share,
and the first in the row's order where two or more share equally. The
test cell ``tests/cases/descriptions/spiral_rf_devices.toml`` shows what
that costs at one bias point, with P and G2 at 1.2 V and G at 0.7 V at tt
and 27 C. The schematic and both forms extracted with Magic's capacitance
only draw 1.4702 mA. With Magic's resistance too, the fingers draw
1.4199 mA and the rows 1.4044 mA. These figures are what
``test_rows_draw_the_schematics_current`` in ``tests/test_pex_devices.py``
printed under ``pytest -s``.

pex stops with the device's name where a row holds a finger count other
than its record's ng, where the record holds more or fewer rows than the
layout draws, where a drawn finger carries none or two of Magic's
transistors, where one of Magic's transistors lies on no drawn finger, and
where a finger's width, length or model differs from its record. It also
refuses a library instance whose devices don't lie one a row between two
dummies, such as a current mirror, and a bent resistor, which Magic writes
as one straight length without its bends. ``python -m rfcells.pex
--fingers`` keeps Magic's fingers instead, each with ``rfmode=1`` where its
device carries it and ``pre_layout=0``, and writes
``build/extracted/CELL.fingers.spice`` for comparisons outside CI.

Capacitance totals
~~~~~~~~~~~~~~~~~~

signoff's pex row of a spiral cell compares two totals. Ours, signoff's
``wiring_fF``, is the sum of every capacitor in ``build/extracted/CELL.spice``.
Magic's is its own extraction of the cell with its turns, which join p and m
into one net, and it writes one capacitor from that net to VSS. The last row
of the table below gives both totals of spiral_4n from ``signoff run
signoff/primitives.toml``.

Ours holds three kinds of capacitor. Magic's wiring of the copy without the
turns puts a little on the stubs. The model's oxide capacitance goes half from
each port to the spiral's substrate net. The substrate branch's capacitor goes
from that net to VSS. It sits in series behind the oxide, so it is no
capacitance of the wiring to ground, but signoff's sum counts it all the same.

Magic counts plates and edges with the coefficients of the kit's Magic tech
file. To the substrate these are 3.233 aF/um2 and 31.175 aF/um for TopMetal2
and 5.649 aF/um2 and 37.383 aF/um for TopMetal1. Where TopMetal2 lies over
TopMetal1, TopMetal1 shields it from the substrate, and as both are one net
that part of the TopMetal2 plate counts nothing. No edge counts inside the
inductor marker. The PCell draws the no-fill layers of TopMetal1 and TopMetal2
(datatype 23) over the whole marker, and the tech file reads them as fill
obstructions on the metals' own planes, so no edge of the turns faces empty
space. Run with the same tech file, Magic gives a 100 um square of TopMetal2
44.80 fF, plate and edges, and 32.33 fF, the plate alone, once the square lies
inside TopMetal2's no-fill layer.

We measured the drawn shapes of ``build/gds/spiral_4n.gds`` with KLayout and
worked Magic's total by hand from them.

.. list-table::
   :header-rows: 1

   * - part
     - ours (fF)
     - Magic's by hand (fF)
   * - TopMetal2, plate
     - 124.3, a sheet of 39089 um2 between d and the outer diameter
     - 103.2, the drawn 34273 um2 less the 2352 um2 over TopMetal1
   * - TopMetal2, edges
     - 64.8, the sheet's inner and outer edges of 1691 um
     - none
   * - TopMetal1, plate
     - 10.6, two leads of 69.2 um by 14 um, with the crossovers inside the
       sheet
     - 22.1, the drawn 3905 um2 of crossovers, leads and stubs
   * - TopMetal1, edges
     - 11.1, both edges of each lead
     - 1.8, the stubs' 47.8 um of edge outside the marker
   * - stubs outside the marker
     - 2.2, from Magic
     - in the two rows above
   * - substrate branch
     - 65.2
     - none
   * - total
     - 278.2
     - 127.1, where Magic wrote 125.8

The totals differ mostly in what they count. The substrate capacitor has no
counterpart in Magic's total. Magic leaves out every edge inside the marker,
where the model counts 75.9 fF on the turns and leads. The model's sheet also
counts the gaps between the turns as plate. The plate coefficients themselves
are close, since the model takes 3.18 aF/um2 for TopMetal2 from the ITF's
stack. TopMetal1 over the ptap ring's Metal1 adds 0.01 fF to the hand figure.
The hand total lies 1.2 fF, or 1 %, above Magic's, and we have not accounted
for that remainder.

Because signoff's pex row only asks that ours hold half of Magic's, a model
twice too high would pass it. ``tests/test_spiral_model.py`` therefore holds
the model's oxide capacitance of spiral_4n, 210.8 fF, within 25 % of a figure
worked by hand from the ITF's stack, 236 fF. The hand figure takes the
dielectric thicknesses and permittivities as the ITF lists them, which put
TopMetal2 11.63 um above the substrate at a series permittivity of 4.18 and
TopMetal1 6.83 um above it at 4.23. It counts the same sheet of turns as one
plate, gives each of its two rims the edge term of Yuan and Trick's line
formula (A Simple Formula for the Estimation of the Capacitance of
Two-Dimensional Interconnects in VLSI Circuits) in place of Sakurai and
Tamaru's, and takes both leads as whole lines by the same formula. Yuan and
Trick's edge term is 35 % larger, so the hand figure lies 12 % above the
model. The test shares the model's one-sheet view of the turns and so can't
judge it.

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
   * - ladder
     - TOP, BOTTOM, T1 to Tn
     - Metal2
     - the ends and every join, out to the nearer edge of the cell
   * - ladder
     - B
     - Metal1
     - the guard ring, as in the resistor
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
   * - spiral
     - p, m
     - TopMetal1, or TopMetal2 for one turn
     - stubs that continue the PCell's LA and LB past the ring
   * - spiral
     - sub
     - Metal1
     - left side of the open ptap ring

The layout check
================

``make layout-check`` runs ``python -m rfcells.checks.layout`` on every
description in ``designs/`` once the layouts are built, and ``make check``
runs it before signoff. For each instance it reads the placed cell from
``build/gds/NAME.gds``, flattens it into the top cell's coordinates and
judges the drawn shapes. The description's parameters and the record never
stand in for the layout. They only say what the layout must hold, the record
whether a spiral is shielded and which nmos devices are RF devices, and the
description the spiral's turns.

A primitive declares what the check must find with module attributes, and
an instance is checked only for the items its primitive declares. The
multi-finger device, the current mirror, both pairs, the resistor row and
the ladder declare a guard ring and end dummies, and the common-centroid pair declares
its centroid too. The spiral declares its continuity and its shield, and the
MIM array declares nothing. The RF rings item belongs to no primitive. It
takes the whole top cell of every description, flattened, because a ring
drawn round several instances makes RF devices of them all.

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
   * - ``SPIRAL``
     - spiral continuity
     - Inside each inductor marker, TopMetal2, TopVia2 and TopMetal1, joined
       where a TopVia2 cut overlaps both metals, form one path from the LA
       pin to the LB pin, and TopMetal2 falls into nr_r pieces. A piece runs
       from one TopMetal1 crossing to the next. The description must give a
       whole nr_r.
   * - ``SPIRAL_SHIELD``
     - spiral shield
     - Metal1 lies under the inductor marker exactly where the record
       (``build/records/NAME.json``) says ``shield=1``. There it is one
       piece, joined to the spiral's ptap ring, and no gap in it under the
       turns is wider than one strip pitch, 3.34 um. The merged Metal1 of
       shield, tie and ring holds no hole, which would be a closed loop round
       the turns' flux, and this holds for a plain spiral's ring too. A
       missing or garbled record fails.
   * - none, every cell
     - RF rings
     - Every rfnmos text lies in a closed ptap ring, and no closed ptap ring
       holds an RF ring and anything else, since the kit's deck would then
       make every nmos inside it an RF device. The nmos gates inside the RF
       marker are as many as the ng of the record's nmos devices with
       rfmode=1, dummies included, and those outside it as many as the ng of
       the other nmos devices.

A gate is GatPoly over Activ, a resistor body is a PolyRes shape and its
heads are the GatPoly that touches it, and tap Activ is Activ that no
GatPoly crosses. The nets come from KLayout's netlist extraction over GatPoly, the
Activ outside the gates, Cont, Metal1, Via1, Metal2, Via2 and Metal3. The
mirror's reference and output units share one gate net, so the centroid item
can't tell them apart and the mirror doesn't declare it.

The RF rings item follows the kit's LVS deck. Its ptap is Activ in pSD
outside NWell and not under GatPoly, and a ring of it is closed when the
merged ptap has a hole. The RF marker is the merged ptap with its holes
filled, wherever it touches a text rfnmos on TEXT in any case, and an RF
ring is the innermost closed ring whose filled area holds such a text. An
nmos gate is GatPoly over Activ outside NWell, one per finger. A cell with
neither an rfnmos text nor a device with rfmode=1 in its record passes the
item. A missing or garbled record fails it, and so does rfmode=1 on a
device other than nmos.

A passing cell prints one line. Each failure prints as ``CELL: instance
NAME: item: what failed``, or ``CELL: RF rings: what failed``, with its
place in micrometres in the top cell, and the check then exits with 1. A
missing description, a missing or unreadable GDS and an instance cell that
the GDS lacks or doesn't place once in the top cell fail in the same way.
The seven faults ``guard_ring_removed``, ``dummy_removed``, ``cc_order_mirrored``,
``spiral_via_removed``, ``shield_removed``, ``shield_loop_closed`` and
``rf_label_removed`` in
``signoff/primitives.toml`` must make the check fail. They build the layouts
alone (``make layouts``), because the extraction refuses some of them before
the check could run. ``cc_order_mirrored`` repeats the first half of the one-row order where
it should mirror it, so pair_cc becomes ABABABAB and its centroids part by
one unit, 2.76 um. ``spiral_via_removed`` leaves out the TopVia2 array at one
end of the topmost crossing of spiral_4n. ``shield_removed`` draws
spiral_8n_shielded and spiral_lg_shielded without their shields and keeps
``shield=1`` in their records. ``shield_loop_closed`` joins the outermost
strips of the two upper combs across the gap on the y axis at the shield's top
edge, which closes a loop through the hub. ``rf_label_removed`` draws the RF
devices without the rfnmos text on their rings and keeps rfmode=1 in their
records, and the check fails on the four RF cells with "no closed ptap ring
carries the rfnmos label".

The rule script
===============

``make rules-check`` runs ``python -m rfcells.checks.rules`` on every built
layout, and ``make check`` runs it before signoff. It reads
``build/gds/NAME.gds``, flattens the top cell and judges the wide-line spacing
rules and the latch-up rule LU.b. The kit module holds their values under the
kit's rule names, the lines' width and run in ``WIDE_SPACING`` and the spaces
and the tie distance in ``RULES``.

.. list-table::
   :header-rows: 1

   * - rule
     - layers
     - where it holds
     - value
   * - M1.e
     - Metal1
     - beside a line wider than 0.3 um over a parallel run longer than 1 um
     - least space 0.22 um
   * - M1.f
     - Metal1
     - beside a line wider than 10 um over a run longer than 10 um
     - least space 0.6 um
   * - Mn.e, reported as M2.e to M5.e
     - Metal2 to Metal5
     - beside a line wider than 0.39 um over a run longer than 1 um
     - least space 0.24 um
   * - Mn.f, reported as M2.f to M5.f
     - Metal2 to Metal5
     - beside a line wider than 10 um over a run longer than 10 um
     - least space 0.6 um
   * - TM2.bR
     - TopMetal2
     - beside a line wider than 5 um outside IND, over a run longer than 50 um
     - least space 5 um
   * - LU.b
     - Activ
     - every part of the N+ diffusion in the p-well
     - greatest distance 20 um to a substrate tie

Each violation prints as one line, ``CELL: RULE on LAYER at (X, Y) um:`` and
what was found, with the place in micrometres in the top cell. A clean layout
prints one line, and any violation makes the script exit with 1. A missing
file, a file that KLayout can't read, a layout with no shapes and a layout
with more than one top cell fail in the same way.

The kit's KLayout DRC deck holds the same rules in its tables 5.16 Metal1,
5.17 Metaln, 5.25 TopMetal2 and 7.2 Latch-up, and signoff's drc runs them,
TM2.bR included, because signoff keeps the deck's recommended rules on. We
follow the deck's derivations. A wide line is what is left of the metal after
an opening by half the width, and a violation is a space below the value
between any metal and a wide line whose facing edges project onto each other
over more than the run. The deck's separation check misses two wide lines
that face each other, because each wide edge lies on a metal edge that
shields it. We add a space check between the wide parts, so two Metal2 lines
1 um wide and 0.23 um apart over 5 um fail here. signoff's drc passed them in
a run on a layout of those two lines alone.

The deck takes TM2.bR's wide lines from TopMetal2 outside the inductor marker
IND, and its rule table says that the rule is not checked within IND regions.
We exempt the same lines. The kit's inductor2 spirals draw turns 10 to 12 um
wide and 2.1 um apart inside IND, and every test spiral fails TM2.bR without
the exemption. A narrow line inside IND beside a wide line outside it still
fails, as it does in the deck.

For LU.b, N+ diffusion is Activ outside pSD and nSD.block, and a substrate
tie is Activ in pSD. Both count only in the p-well, outside NWell and
PWell.block. This is the deck's derivation without its 1 nm ring at the edge
of DigiSub, which no cell of ours draws. The deck passes a whole N+ shape as
soon as it touches the grown ties. We read "any portion" in the rule as it
stands and fail each part of the N+ diffusion that lies further than 20 um
from every tie, so a long strip with one end beside a tie fails at its far
end. The distance is Euclidean. The ties grow by a polygon of 256 sides
inside the circle, which can fail a diffusion up to 1.5 nm inside the
distance and never passes one outside it.

``tests/test_rules.py`` holds the script to layouts that
``tests/cases/rules/layouts.py`` writes as the tests run. Each rule has a
pair of cases just inside and just outside its width, its run and its space,
and a pair of wide lines on each side of the space. LU.b has its distance
along an axis and on a diagonal, a long strip, ties and diffusion in NWell,
PWell.block and nSD.block, and two far pieces in both orders. A slow test
runs ``signoff run --only drc`` on a Metal2 layout just outside M2.e and on
one just inside it, and both judges must agree on the verdict and the place.
Every built cell passes the script.

Test cells
==========

Thirty-two test cells span the sizes that the primitives accept.
signoff's drc and lvs hold each of them. Its pex extracts the transistor
cells with wire resistance and the resistor, ladder and MIM cells with
capacitance only, because Magic's resistance extraction can fail on a cell
with no MOS.
The spiral cells take the project's extraction, which "Extraction" under "The
spiral" above describes, and "Test spirals" there gives their sizes. The
areas are signoff's figures from ``signoff run signoff/primitives.toml``.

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
   * - rfnmos3
     - RF device of three sg13_lv_nmos fingers of 5 um by 0.13 um, the least
       finger count of a row
     - 27.63
   * - rfnmos6
     - RF device of six fingers of 5 um by 0.13 um, the LNA's M3
     - 38.38
   * - rfnmos24
     - RF device of 24 fingers of 5 um by 0.13 um in one row, the LNA's M1
       as one instance
     - 102.92
   * - rfnmos24_rows6
     - the same fingers in six rows of 4, one device a row, a candidate for
       M1
     - 168.19
   * - rfnmos24_rows8
     - the same fingers in eight rows of 3, the other candidate for M1
     - 197.36
   * - rfnmos200
     - RF device of 200 fingers of 5 um by 0.13 um in four rows of 50, one
       device a row, the LNA's M2
     - 712.57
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
   * - ladder15
     - sixteen rppd units of 1 um by 4 um with 15 taps, with a dummy at each
       end
     - 149.57
   * - nmos_pair_routed
     - two nmos devices of four fingers in two rows, with D, S, G and VSS
       routed by the tiler
     - 124.49
   * - mim
     - 4 by 4 cap_cmim units of 10 um by 10 um in two halves of 8, in a ring
       of 20 dummies
     - 8214.8
   * - spiral_1n4
     - a spiral of about 1.4 nH, the size of the LNA's Ls
     - 97470.3
   * - spiral_4n
     - a spiral of about 4 nH, the size of La
     - 134999.4
   * - spiral_8n
     - a spiral of about 8 nH
     - 117554.7
   * - spiral_lg_plain
     - a spiral of Lg's effective inductance, about 9 nH at 2.44 GHz
     - 158916.1
   * - spiral_8n_shielded
     - spiral_8n over the Metal1 shield
     - 117554.7
   * - spiral_lg_shielded
     - a shielded spiral of Lg's effective inductance, about 9 nH at 2.44 GHz
     - 144888.9

Results
=======

These figures come from ``signoff run signoff/primitives.toml``, which runs
``benches/mirror.sp`` on the extracted mirror1to4, the offset benches on the
extracted pairs, ``benches/mim.sp`` on the extracted mim and
``benches/ladder.sp`` on the extracted ladder15, whose figures "The ladder"
gives. The offset
benches feed 50 uA into each device with its gate tied to its drain and print
the difference of the two gate voltages in millivolts. "Test spirals" gives
the spiral bench's figures, and the other cells have no bench. signoff draws
20 mismatch samples at tt only.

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
   * - mirror_mismatch, worst of the samples (%)
     - at most 3.0
     - 2.03, sample 16
     - not sampled
     - not sampled

The offset rows are standard deviations over the samples, each against a
limit of 2 mV. pair_cc_rows_offset is our own row for the two-row pair, at the
same limit.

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

``signoff sim signoff/primitives.toml BENCH --corner CORNER --samples 20``
at the other two corners gave these figures, with the same draws and so the
same worst samples.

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
plates' capacitance to the substrate drops out. signoff holds mim_ratio, the
worst ratio error over the samples, to its limit of 0.5 %. Without mismatch
the halves are equal at every corner, as ``signoff sim
signoff/primitives.toml mim --samples 0`` printed at each one.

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
