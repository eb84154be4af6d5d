===========
The LNA
===========

The block is a 2.4 GHz cascode LNA at 1.2 V, the first stage of "Design and
Implementation of a Low-Voltage 2.4-GHz CMOS RF Receiver Front-End for
Wireless Communication" (section Circuit Implementation, Low noise amplifier)
moved to SG13G2. It is described from the library's primitives in
``designs/lna.toml``, which ``rfcells/sizing/lna.py`` writes, and the
netlister writes its schematic to ``build/netlist/lna.spice``. The block is
not laid out yet. Its description says ``layout = false``, so the build
writes the netlist and record only, and ``signoff/lna.toml`` holds every row
on the schematic.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - RFIN
     - input
     - 50 ohm RF input, DC-blocked by CIN
   * - RFOUT
     - output
     - 50 ohm RF output, DC-blocked by CO
   * - VDD
     - supply
     - 1.2 V, 1.14 V to 1.26 V
   * - VSS
     - ground
     - substrate, rings and the spirals' substrate pins

The circuit
===========

M1, six RF rows of four 5 um fingers, sets the input match with LG in its
gate and LS in its source, and CEX from gate to source lowers the gate
inductance that the match needs. LA runs in series from the drain of M1 to
the source of the cascode M2, whose gate sits on VDD. M2 drives the tank of
LD, CD and RD, with CD returned to VDD. CC and the gate capacitance of M3
divide the tank's swing down to the common-source buffer M3, whose drain is
matched to 50 ohm by LD2 to VDD and CO in series to RFOUT. M1, M2 and M3
carry rfmode=1, the kit's RF model, and every row of an RF device is an
instance of its own.

A constant-gm reference (MN1, MN2 at four times MN1, RS on rppd, and the
pmos mirror MP1 and MP2) feeds two pmos branches. MP3 feeds the diode MB1,
whose gate biases M1 through RB1 into the gate side of LG, and MP4 feeds
the diode MB3, which biases M3 through RB3. CB1 and CB3 decouple the two
bias lines. MS1, a long pmos, lifts the node SU while the reference is off,
and MS3 then pulls the pmos gates down until the reference conducts and
MS2 pulls SU low again. CS, 20 pF of MIM, decouples VDD beside the loads.

Sizing
======

``python -m rfcells.sizing.lna --write designs/lna.toml`` sizes the block at
tt on the schematic form that signoff simulates, every RF device one
instance a row with rfmode=1. It runs each device alone at its bias, reads
gm and gds from the operating point and the capacitances from an .ac at
2.44 GHz (Im(Y)/w), and then:

1. takes M3's current from the peak drain current at an input P1dB of
   -20 dBm and S21 of 16 dB, with 0.7 of the drain's signal current in the
   load and 1.3 times the peak (review finding R5), and the output L-match
   from 50 ohm to 650 ohm against M3's drain capacitance;
2. gives M1 the rest of a 4.5 mA budget at tt;
3. widens M2 by rows of 4 until La = 1/(w0^2 (Cout1 + Cin2 + Cla)) lands
   in 4 to 5 nH, with La's own oxide capacitance counted;
4. solves Ls = 50 Ctot/gm and the series resonance of Lg and Ls with Ctot
   and CIN, then refines Lg and Ls on the input impedance of the first
   stage with its midpoint network and, once sized, its load;
5. sizes Ld and Cd against M2's drain and the divider, then moves Cd until
   S21 of the whole block peaks at 2.44 GHz and CC until S21 there is
   16 dB, with the supply fed through 1 nH and 0.5 ohm as the sp bench
   feeds it;
6. sets the reference resistor and each mirror's diode width by runs of the
   whole block at tt, each mirror at its device's real drain voltage.

Each spiral is the best of a few families of width and turns, with its
inner diameter solved for the inductance on the library's spiral model: the
highest Q at 85 C with the self-resonance above 4.4 GHz and the PCell's fill
block inside GFil.i.

The run that wrote the committed description printed this, with the source
paper's values for comparison only:

.. code-block:: text

   M1 at 2.50 mA: 6 rows of 4 fingers, gm 25.9 mS, gds 1.41 mS, Cgs 93.7 fF, Cgd 54.4 fF
   M3 at 1.83 mA: gm 12.8 mS, Cgg 37.2 fF, Cdd 27.3 fF
   M2 4 rows of 70 fingers: La = 4.96 nH (w 14 um, s 2.1 um, d 232.41 um, 3 turns)
   input: Ls 1.82 nH (w 12, d 194.5, 2 turns), Lg 12.54 nH (w 12, d 190.17, 5 turns), Zin 50.0 ohm
   output match to 650 ohm: Co 377 fF, Ld2 11.35 nH (w 12, d 177.96, 5 turns)
   tank: Ld 3.00 nH (w 16, d 300.57, 2 turns), Cd 367 fF, Cc 80.8 fF, S21 16.12 dB at 2.44 GHz
   bias at tt: reference 40.0 uA, M1 2.499 mA, M3 1.826 mA, IDD 4.53 mA
   ss_hot: M1 2.416 mA, M3 1.790 mA, IDD 4.41 mA
   ff_cold: M1 2.480 mA, M3 1.765 mA, IDD 4.44 mA
   ff_hot: M1 3.685 mA, M3 2.615 mA, IDD 6.61 mA
   source paper (0.35 um): La 2.56 nH (ours 4.96 nH), C2 3 pF (ours Cd 0.37 pF), RB 2 kohm (ours 20 kohm)
