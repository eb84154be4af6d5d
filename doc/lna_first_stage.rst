=====================
The LNA's first stage
=====================

The first stage of the LNA is laid out as a test cell of its own,
``designs/lna_first_stage.toml``, so that the extraction of cells with
transistors and spirals is proved where it moves the specification's rows
most, before the whole block is laid out. The cell holds CIN, LG, CEX, LS, M1,
LA and M2 at the sizes of ``designs/lna.toml``, the bias resistor RB1 with its
decoupling CB1, and RL, a 10 um by 4 um rppd load from the drain of M2 to VDD
in place of the tank and the buffer. A test holds the shared instances' sizes
equal to the block's.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - RFIN
     - 50 ohm input, on CIN's bottom plate
   * - OUT
     - drain of M2, loaded by RL
   * - VB
     - gate bias, fed through RB1 into the Lg side of CIN; the benches feed it
       from a diode of MB1's size at the sizing's 40 uA
   * - VDD
     - 1.2 V, gate of M2 and the top of RL
   * - VSS
     - rings, spirals' substrate rings and the bottom of LS

CIN now has its top plates on Lg's side and its bottom plate at RFIN, in the
block as in the cell, so that the bottom plate's capacitance to the substrate
sits at the port.

Layout
======

LG stands to the left of M1 with its ports facing it, LA to the right of M2
with its ports facing M2, and LS below M1 with its ports facing up. CIN and
CEX sit between LG and M1, RL between M2 and LA, and RB1 and CB1 below LG
and CIN.
Every RF connection is a TopMetal1 path of the tiler. The feed from LG to M1's
gate is 10 um wide, the source path from M1 to LS 12 um, and the drain and
midpoint paths 8 um. Five strips of 1.64 um feed CIN's top-plate bus from LG,
six join CIN's two halves, and three short paths put more cuts on M1's
source strap beside the main one. The ring ties run as Metal2 trunks and as
TopMetal1 and TopMetal2 paths to LG's ring, M2's ring and CB1's bottom plate.

Three additions to the tiler made the cell routable. An RF device of several
rows now takes its D and S pins on the Metal3 straps that join its rows. A
path that lands on a narrow pin, such as M1's 0.29 um gate strap, keeps the
lower cuts on the pin and spreads only the cuts that don't fit over its end
square. A path whose end square lies wholly on instance metal that the pin's
own cuts reach draws no stack of its own, which lets CEX's bottom plate be
reached through the dummy top plates that the MIM array ties to it
("Cell descriptions", section Nets).

Extraction and sign-off
=======================

``rfcells/pex.py`` extracts the cell: Magic on the copy without the spirals'
turns, each drawn row written back as one instance with its ng, rfmode=1 and
pre_layout=0 on Magic's nodes, and the spirals from their model
("The library's primitives", section Extraction). ``signoff/lna_first_stage.toml``
runs drc, lvs, pex, lef and the two benches at the four corners of
``signoff/lna.toml``, and holds the rows of the table below. They are the
cell's own rows, the limits of the block's S11 and NF, which the first stage
sets. On the committed layout the run ends SIGNOFF PASS in about 45 s, of
which the benches take about 20 s, and its pex item holds our netlist against
Magic's 3.9 pF of wiring capacitance.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - stage_s11
     - worst S11 from 2400 to 2483.5 MHz
     - at most -10 dB
   * - stage_nf
     - NF at 2.44 GHz, RL noisy
     - at most 3.5 dB
   * - stage_gain, stretch
     - voltage gain into RL at 2.44 GHz
     - printed only

Schematic against extraction
============================

The table gives each figure on the schematic and on the extracted netlist at
the sizes before the retune and after it. The schematic before the retune had
CIN's plates the other way round. The schematic figures after the retune come
from ``signoff sim signoff/lna_first_stage.toml sp|noise --corner C
--schematic``, and those before it from ``signoff run
signoff/lna_first_stage.toml`` before the cell had a layout. The extracted
figures after the retune come from ``signoff run`` on the committed layout,
and those before it from the same command on the layout at the old sizes,
which is not committed.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 (dB), schematic / extracted, before
     - NF (dB), before
     - Gain (dB), before
     - S11 (dB), after
     - NF (dB), after
     - Gain (dB), after
   * - tt
     - -20.48 / -13.74
     - 2.61 / 3.08
     - 10.61 / 7.84
     - -12.57 / -20.94
     - 2.40 / 2.78
     - 12.39 / 9.42
   * - ss_hot
     - -18.28 / -12.67
     - 3.25 / 3.88
     - 10.14 / 6.97
     - -13.58 / -21.78
     - 2.98 / 3.49
     - 11.89 / 8.57
   * - ff_cold
     - -20.52 / -14.61
     - 1.95 / 2.24
     - 11.10 / 8.79
     - -11.78 / -20.78
     - 1.77 / 2.03
     - 12.94 / 10.37
   * - ff_hot
     - -18.69 / -15.71
     - 3.16 / 3.64
     - 9.97 / 7.41
     - -10.80 / -16.55
     - 2.96 / 3.38
     - 11.60 / 8.87

Before the retune the extracted input read 66.2 ohm at tt, so S11 fell by 3
to 6 dB, and NF at ss_hot rose by 0.6 dB. We split what moved them by
shorting the wiring resistance of one net at a time, or removing its
capacitance, in copies of the extracted netlist after the retune and running
the noise bench at ss_hot (3.49 dB with everything in).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring resistance shorted
     - Its capacitance removed too
   * - IN1, LG to CIN's top plates
     - 3.40 dB
     -
   * - S1, source of M1 to LS
     - 3.40 dB
     -
   * - X, midpoint
     - 3.40 dB
     - 3.23 dB
   * - G1, LG to M1's gate
     - 3.42 dB
     -
   * - VSS
     - 3.43 dB
     -
   * - D1, drain of M1 to LA
     - 3.44 dB
     -

The largest single part is M2's own wiring at the midpoint. Magic puts 470 fF
from X to VSS and 368 fF from X to OUT, beside the 526 fF of M2's source that
the sizing set LA against, so LA no longer resonates the midpoint at 2.44 GHz.
The gain falls mostly because OUT carries 917 fF of wiring beside RL. The
rest is series resistance in the input, source and gate paths, and 40 fF of
wiring from G1 to S1 beside CEX. Within IN1 the feed of CIN's far half round
its side is the largest part, 2.2 ohm of the 0.66 ohm that CIN's four top
plates see together before it was widened.

The retune
==========

``python -m rfcells.sizing.retune --extracted build/extracted/lna_first_stage.spice``
ran once on the extraction at the old sizes. It takes Cex less the wiring
beside it, no less than 110 fF, and then solves Lg and Ls together from the
extracted input impedance at tt, each step from a Jacobian of two more runs,
because Lg moves the extracted input's real part as much as Ls does. It
keeps each spiral's turns, since a 4-turn Lg that the full family list picked
broke GFil.i. The sizing's fill margin of 21 um is short of the PCell's nofill
block, which stands 60 um past the outer turn of every spiral we measured. It wrote ``rfcells/sizing/lna_retune.toml``, and the sizing now
takes its Lg, Ls and Cex.

.. list-table::
   :header-rows: 1

   * - 
     - Before
     - After
   * - Lg
     - 11.78 nH, 12 um, 5 turns, d 182.46 um
     - 11.22 nH, 10 um, 5 turns, d 180.81 um
   * - Ls
     - 2.13 nH, 24 um, 2 turns, d 236.7 um
     - 1.78 nH, 19 um, 2 turns, d 200.36 um
   * - Cex
     - 150 fF
     - 110 fF
   * - Extracted Zin at tt
     - 66.2-0.2j ohm
     - 49.9-0.2j ohm

The floor on Cex is the block's P1dB at ff_cold on the schematic, which
lacks the wiring that the layout adds to Ctot. With Cex less the whole
wiring, 105 fF, P1dB there read -20.19 dBm against -20 dBm, and with 125 fF
and the old tank -20.15 dBm. The sizing therefore lowered the tank's RD from
1200 to 1000 ohm and the design S21 from 16 to 15 dB, with the buffer's P1dB
target moved from -20 to -19 dBm so that M3 keeps its current, and with
110 fF the block reads -19.81 dBm. Each 5 fF of Cex costs the extracted
stage about 0.012 dB of NF at ss_hot.

After the retune the stage's schematic reads S11 of -10.8 dB at ff_hot, as
expected of sizes tuned for the extracted input, and the layout was widened
further (the loop strips of CIN, the wider gate and source paths and the
source strap's extra cuts) before the figures above were taken.

Rows against fingers
====================

"The LNA's first stage, extracted rows against fingers" compares the row form
that signoff simulates with Magic's fingers on the layout before the retune.
The finger form read 0.19 dB less NF at tt and 0.24 dB less at ss_hot, and
1.7 to 2.0 dB worse S11, in six to seven times the run time. Neither form's
300 ns two-tone run finished there. Both extractions then held a node that
only capacitors reached, which left ngspice's operating point singular, and
pex now folds such a node into series pairs of its neighbours.

Misses
======

* NF at ss_hot on the extracted stage holds by 0.010 dB.
* LA was not retuned against M2's extracted wiring, which costs about
  0.26 dB of NF at ss_hot. The sizing's rule for M2 and LA on the schematic
  stands.
* The retune's deck leaves out the spirals' coupling, which the benches add.
* The block's tank (LD and CD) was tuned on the schematic's M2 drain, and
  the stage's bench loads OUT with RL, a broadband load, so the stage's rows
  cannot show the tank detuned by OUT's wiring. With the extracted stage in
  the block, S21 fails 12 dB at every sign-off corner and NF fails 3.5 dB at
  tt, ss_hot and ff_hot.
* The sizing's fill margin (FILL_MARGIN, 21 um) is short of the PCell's
  nofill block, 60 um past the outer turn, so ``pick_spiral`` can choose a
  spiral that breaks GFil.i. The block's LD (outer 371.5 um) has a nofill
  block of 431.6 um against the 400 um limit and will break it when the
  block is laid out. The retune works round it by keeping Lg's turns; the
  margin itself was not changed, since that re-picks LD and re-sizes the
  block.
* The cell has no supply decoupling of its own. A decoupling array near M2 of
  a few pF would resonate with the bench's 1 nH supply feed near the band, so
  none was drawn.
