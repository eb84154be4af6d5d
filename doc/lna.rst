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
     - 50 ohm RF input, DC-blocked by CIN, whose bottom plate it takes
   * - RFOUT
     - output
     - 50 ohm RF output, DC-blocked by CO
   * - VDD
     - supply
     - 1.2 V, 1.14 V to 1.26 V
   * - VSS
     - ground
     - substrate, rings and the spirals' substrate pins. The rows hold with
       VSS joined to the RF ports' ground with no inductance in common.
       Inductance in a shared ground return, such as a bond wire, adds to LS,
       fails S11 and can make the input reflect with gain

The circuit
===========

M1, ten RF rows of three 5 um fingers, sets the input match with LG in its
gate and LS in its source, and CEX from gate to source lowers the gate
inductance that the match needs. LG, LS and CEX are the sizes that the first
stage's extraction retuned ("The LNA's first stage", section The retune). LA runs in series from the drain of M1 to
the source of the cascode M2, whose gate sits on VDD. M2 drives the tank of
LD, CD and RD, with CD returned to VDD. CC and the gate capacitance of M3
divide the tank's swing down to the common-source buffer M3, whose drain is
matched to 50 ohm by LD2 to VDD and CO in series to RFOUT. RLOUT, 1.5 kohm
of rppd from RFOUT to VSS, loads the output port below the band, where the
DC blocks would otherwise leave both ports nearly lossless and mu only just
above 1. M1, M2 and M3 carry rfmode=1, the kit's RF model, and every row of
an RF device is an instance of its own.

The bias generator blends two references. A constant-gm core (MN1, MN2 at
four times MN1, RS on rppd, and the pmos mirror MP1 and MP2) gives a quarter
of the reference current, and a threshold core (MN3 across RT on rppd, the
follower MN4 and the pmos mirror MP7 and MP8) gives the rest, its current
Vgs/RT falling with temperature where the constant-gm core's rises. Each
core feeds a share of both mirror branches, MP3 and MP5 into the diode MB1
and MP4 and MP6 into the diode MB3, with gate lengths in proportion to the
shares. MB1 biases M1 through RB1 into the gate side of LG, and MB3 biases
M3 through RB3. CB1 and CB3 decouple the two bias lines. Each core has its
own start-up: a long pmos (MS1, MS4) lifts a node while the core is off, a
small nmos (MS3, MS6) then pulls the core's pmos gates down, and the
core's own current turns the release device (MS2, MS5) on to end it. CS,
20 pF of MIM, decouples VDD beside the loads. "LNA sizing study" (section
The bias law) shows why the blend and not a single reference.

Sizing
======

``python -m rfcells.sizing.lna --write designs/lna.toml`` sizes the block at
tt on the schematic form that signoff simulates, every RF device one
instance a row with rfmode=1. It runs each device alone at its bias, reads
gm and gds from the operating point and the capacitances from an .ac at
2.44 GHz (Im(Y)/w), and then:

1. takes M3's current from the peak drain current at an input P1dB of
   -19 dBm and S21 of 15 dB, with 0.7 of the drain's signal current in the
   load and 1.3 times the peak (review finding R5), and the output L-match
   from 50 ohm to 650 ohm against M3's drain capacitance;
2. gives M1 the rest of a 4.4 mA budget at tt;
3. widens M2 by rows of 4 until La = 1/(w0^2 (Cout1 + Cin2 + Cla)) lands
   in 4 to 5 nH, with La's own oxide capacitance counted;
4. solves Ls = 50 Ctot/gm and the series resonance of Lg and Ls with Ctot
   and CIN by hand, and then takes Lg, Ls and Cex from
   ``rfcells/sizing/lna_retune.toml``, which the retune on the extracted
   first stage wrote, and reports the input impedance that the schematic's
   first stage reads with them (without the retune file it refines Lg and Ls
   on the schematic's first stage instead, as the sizing study did);
5. sizes Ld and Cd against M2's drain and the divider, then moves Cd until
   S21 of the whole block peaks at 2.44 GHz and CC until S21 there is
   15 dB, with the supply fed through 1 nH and 0.5 ohm as the sp bench
   feeds it;
6. sets each reference core's resistor and each mirror's diode width by
   runs of the whole block at tt, each mirror at its device's real drain
   voltage.

Each spiral is the best of a few families of width and turns, with its
inner diameter solved for the inductance on the library's spiral model: the
highest Q at 85 C with the self-resonance above 4.4 GHz and the PCell's fill
block inside GFil.i.

The run that wrote the committed description printed these lines, among
others (abridged here; the command prints every step and run count). The
source paper's values stand beside ours for comparison only.

.. code-block:: text

   M3 at 1.83 mA: output P1dB -5.0 dBm into 650 ohm needs a drain peak of 1.41 mA, taken 1.3 times;
     gm 12.8 mS, Cgg 37.2 fF, Cdd 27.3 fF
   M1 at 2.41 mA, the rest of 4.4 mA: 10 rows of 3 fingers, gm 27.1 mS, gds 1.51 mS, Cgs 115.1 fF,
     Cgd 68.3 fF, Re(1/Y11) 5.4 ohm
   M2 4 rows of 65 fingers: source capacitance 526 fF, with M1's drain 116 fF and La's own 227 fF,
     La = 4.90 nH (w 14 um, s 2.1 um, d 230.42 um, 3 turns)
   input by hand: gm 27.1 mS, Cgs 115.1 fF with Cex 150 fF gives Ctot 265 fF, Ls 0.49 nH, Lg 16.09 nH
     (Cin 8 pF in series)
   input from the extracted first stage's retune (rfcells/sizing/lna_retune.toml): Cex 110.1 fF,
     Ls 1.78 nH (w 19 um, s 2.1 um, d 200.36 um, 2 turns), Lg 11.22 nH (w 10 um, s 2.1 um,
     d 180.81 um, 5 turns), which the schematic's first stage reads as Zin 38.9-12.7j ohm
   output match to 650 ohm: Co 377 fF, Ld2 11.35 nH (w 12 um, s 2.1 um, d 177.96 um, 5 turns)
   gain in 1 runs of the whole block: S21 15.06 dB at 2.44 GHz, peak at 2.440 GHz, with Cd 398 fF
     and Cc 39.7 fF, which passes 0.52 of the tank's swing against M3's 37 fF
   bias in 3 runs of the whole block at tt: blend reference, MN1 10.0 uA with blend gm length
     45.88 um, MN4 30.0 uA with blend threshold length 45.71 um, M1 2.403 mA, M3 1.832 mA, IDD 4.45 mA
   ss_hot: M1 2.179 mA, M3 1.699 mA, reference 10.6 and 27.3 uA, IDD 4.07 mA
   ff_cold: M1 2.564 mA, M3 1.900 mA, reference 9.0 and 32.3 uA, IDD 4.69 mA
   ff_hot: M1 2.739 mA, M3 1.938 mA, reference 15.3 and 26.4 uA, IDD 4.90 mA
   source paper (0.35 um, for comparison only) against ours:
     La: paper 2.56 nH, ours 4.90 nH
     C2: paper 3 pF, ours 0.40 pF (Cd)
     RB: paper 2 kohm, ours 20 kohm

The block departs from the sizing study's chosen point ("LNA sizing study")
in four places, all for the retune. Lg, Ls and Cex come from the extracted
first stage, with Cex held at 110 fF or more. RD is 1000 ohm rather than
1200 ohm, and the design S21 is 15 dB with the buffer's P1dB target at
-19 dBm, which keeps M3's current. The retuned input has less Ctot on the
schematic than in the layout, where 40 fF of wiring lies beside CEX, and
without these changes P1dB at ff_cold read -20.19 dBm on the schematic.

The hand step's Ls is a quarter of the retuned one. With CEX from gate to
source and Cgd to the grounded drain, gm Ls/Ctot overstates Re(Zin), and
the gate resistance, the spirals' loss and the midpoint's feedback move it
further, which is why the sizing refines Lg and Ls on a first stage, now the
extracted one. A
test holds the hand formulas against an .ac of M1 with ideal Lg and Ls
(Re(Zin) within 0.6 to 1.1 of 50 ohm, the resonance within 15 % of
2.44 GHz), and another holds the committed description and
``benches/lna_targets.toml`` equal to what the sizing writes.

Verification
============

``signoff/lna.toml`` includes the locked LNA limits and adds ff_hot (ff,
1.26 V, 85 C, fast passives) to tt, ss_hot and ff_cold. Its six benches are
command benches, ``benches/lna_bench.py BENCH``, which fill the deck
templates ``benches/lna_BENCH.sp`` with signoff's header and netlist, run
ngspice and work the figures out with ``rfcells/rf.py``. The layout's
coupling lines will go into the same templates. Until the block is laid
out, each row's item ``ROW/schematic`` holds the schematic, and the row's
own item stays pending.

The figures below come from ``signoff run signoff/lna.toml`` on the
committed description (SIGNOFF OPEN, its benches 7 min 16 s on this
machine's 8 cores). Mismatch rows take 20 samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
   * - s11_band (dB)
     - at most -10
     - -15.54
     - -16.61
     - -13.41
     - -14.23
     - 3.41
   * - s21 (dB)
     - at least 12
     - 15.80
     - 14.44
     - 16.71
     - 13.71
     - 1.71
   * - sp_vs_ac (dB)
     - at most 0.1
     - 1e-06
     - 2e-06
     - 7e-07
     - 2e-06
     - 0.1
   * - nf (dB)
     - at most 3.5
     - 2.55
     - 3.29
     - 1.84
     - 3.24
     - 0.21
   * - nf_check (dB)
     - at most 0.1
     - 8e-07
     - 7e-07
     - 1e-06
     - 7e-07
     - 0.1
   * - idd (mA)
     - at most 5
     - 4.45
     - 4.07
     - 4.69
     - 4.90
     - 0.10
   * - p1db (dBm)
     - at least -20
     - -18.76
     - -17.56
     - -19.81
     - -18.42
     - 0.19
   * - iip3 (dBm)
     - at least -10
     - -7.60
     - -7.90
     - -6.79
     - -5.80
     - 2.10
   * - im3_slope
     - 2.7 to 3.3
     - 3.03
     - 3.03
     - 3.19
     - 3.09
     - 0.11
   * - stability
     - at least 1
     - 1.0666
     - 1.0601
     - 1.0743
     - 1.0733
     - 0.0601, at 0.1 GHz
   * - startup (%)
     - at most 5
     - 5e-07
     - 5e-06
     - 5e-07
     - 2e-07
     - 5.0
   * - idd_mismatch (mA)
     - at most 5
     - 4.16 to 4.67
     - 
     - 
     - 
     - 0.33
   * - s21_mismatch (dB)
     - at least 12
     - 15.41 to 16.09
     - 
     - 
     - 
     - 3.41
   * - s22_band (dB), stretch
     - at most -10
     - -9.75
     - -12.48
     - -7.31
     - -7.72
     - missed by 2.69
   * - s12_band (dB), stretch
     - at most -30
     - -41.63
     - -42.60
     - -40.43
     - -41.67
     - 10.43
   * - mirror_mismatch (%), stretch
     - at most 5
     - 1.9 to 16.6
     - 
     - 
     - 
     - missed by 11.6

Every row that the specification locks holds on the schematic at the four
corners, and the rows' own items stay pending until the block is laid out.
IDD at ff_hot, the IM3 slope at ff_cold and P1dB at ff_cold are the closest.
With the retuned input NF at ss_hot reads 3.29 dB, 0.11 dB less than the
study's chosen point, P1dB at ff_cold 0.23 dB less and S21 at ff_hot 1.24 dB
less. "LNA sizing study"
gives the sweeps behind the rest of the sizing. The two stretch rows that
miss, S22 at ff_cold and ff_hot and mirror_mismatch, are taken up there too
(section Rows out of reach). "The LNA at the crossings" holds the same rows
at six crossings of the supply, temperature and corner ranges, where all 78
are met on the retuned block (``python tools/lna_crossings.py``, 45.0 min).
The closest there is idd_mismatch at ss with fast passives, 1.14 V and 85 C,
4.96 mA against 5 mA. IDD misses 5 mA on the schematic with slow or typical
transistors and fast passives at 1.26 V, a crossing that the six leave out.
mu reaches its least value at 0.1 GHz, where RLOUT's loss sets it.

Bench times
===========

One corner of the first sizing (M1 in six rows of four, the constant-gm
reference), run alone with ``signoff sim signoff/lna.toml BENCH --corner
tt``. The re-sized block was not timed bench by bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Short form
     - Wall time at tt
   * - op
     - operating point
     - 1 s
   * - startup
     - ramps in 10 us and 10 ms, each held 20 us
     - 3 s
   * - sp
     - .sp in the band and from 0.1 to 10 GHz, .ac in the band
     - 1 s
   * - noise
     - two .noise runs over the band
     - 1 s
   * - p1db
     - -40, -22, -18 and -14 dBm at a 5 ps step, 30 ns settling and 50 periods
     - 112 s
   * - iip3
     - two tones of -40 and -35 dBm at a 2 ps step, 30 ns settling and 100 ns
     - 310 s

The RF model's charge nodes in M2's dummies held ngspice's step near 0.1 ps
at the default charge tolerance, so the transient decks set chgtol to
1e-13 C, which read the output tone at -16 dBm within 0.015 dB of the
default in a tenth of the time. On the first sizing, at a 5 ps step the
two-tone run at -40 dBm lost its IM3 product in the integration error (IIP3 -8.60 dBm and slope
2.13 at tt, against -6.61 dBm and 3.01 at 2 ps), so the short form keeps
2 ps. The long forms (``--long``) were not run on the block.
