.. Written by tools/lna_study.py --document from tools/lna_sizing.in.rst and the study's results, do not edit.

=================
LNA sizing study
=================

The design
==========

NF at ss_hot decides the 2.4 GHz cascode LNA, and IDD at the fast, hot
corners bounds what we may spend on it. This study moves the choices of
``rfcells/sizing/lna.py`` one at a time around its defaults, runs the
block's benches on the schematic through ``signoff sim`` at the corners that
bind each row, and keeps the point with the largest smallest margin. The
sizing's defaults are that point. M1 is ten RF rows of three 5 um fingers
at 2.41 mA, Cex is 150 fF, Cin 8 pF, Rd 1200 ohm, and a 1.5 kohm rppd from
RFOUT to VSS gives mu its margin below the band. The bias is a blend of a
constant-gm core and a threshold core at a budget of 4.4 mA at tt.

The table gives every locked row that holds at each corner, from
``tools/lna_study.py --chosen``, which sizes the defaults, builds the block
and runs all six benches' short forms at the four corners of
``signoff/lna.toml`` with no mismatch samples. The margin is the distance
inside the limit in the row's unit, at the worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
     - Margin
   * - s11_band
     - at most -10
     - -14.78
     - -14.48
     - -14.04
     - -17.52
     - 4.04
   * - s21
     - at least 12
     - 16.76
     - 15.19
     - 17.85
     - 14.95
     - 2.95
   * - sp_vs_ac
     - at most 0.1
     - 5.5e-07
     - 7.5e-07
     - 1.1e-06
     - 6e-06
     - 0.10
   * - nf
     - at most 3.5
     - 2.61
     - 3.40
     - 1.87
     - 3.21
     - 0.10
   * - nf_check
     - at most 0.1
     - 8.4e-07
     - 7.1e-07
     - 9.9e-07
     - 7.3e-07
     - 0.10
   * - idd
     - at most 5
     - 4.45
     - 4.08
     - 4.70
     - 4.91
     - 0.09
   * - p1db
     - at least -20
     - -18.38
     - -17.22
     - -19.58
     - -17.54
     - 0.42
   * - iip3
     - at least -10
     - -7.45
     - -7.22
     - -6.75
     - -5.88
     - 2.55
   * - im3_slope
     - 2.7 to 3.3
     - 3.07
     - 3.11
     - 3.15
     - 3.06
     - 0.15
   * - stability
     - at least 1
     - 1.06660
     - 1.06010
     - 1.07430
     - 1.07330
     - 0.0601
   * - startup
     - at most 5
     - 7.2e-07
     - 1.5e-05
     - 8.2e-07
     - 9.7e-07
     - 5.00

NF at ss_hot and IDD at ff_hot set the point, with 0.10 dB and 0.09 mA of
margin. P1dB at ff_cold keeps 0.42 dB. Two stretch rows miss on the
schematic: S22 reads -8.5 dB at ff_cold and -9.2 dB at ff_hot against
-10 dB, and mirror_mismatch is given by signoff's mismatch run (see Rows
out of reach). The mismatch rows are held by ``signoff run
signoff/lna.toml`` and at the crossings, not by this table.

How the study runs
==================

``tools/lna_study.py`` sizes each point with its choices changed from the
defaults, writes the point's description and branch targets under
``build/study/NAME``, builds its netlist with the library, and runs
``signoff sim signoff/lna.toml BENCHES --corner C --samples 0`` with the
point's netlist and targets set by ``-D``. The figures are the benches'
own printed lines. A point whose sizing or build fails stays in its table
with the reason. The parts ran on this machine's eight cores with three or
four runs at a time while other runs shared them. Each part of the study
writes its results under ``build/study/results``, and ``tools/lna_study.py --document`` writes this
document from them and from ``tools/lna_sizing.in.rst``.

.. list-table::
   :header-rows: 1

   * - Part
     - Command
     - Wall time
   * - sweeps
     - ``tools/lna_study.py --sweeps``
     - 23 min
   * - pick
     - ``tools/lna_study.py --pick``
     - 37 min
   * - la
     - ``tools/lna_study.py --la``
     - 2 min
   * - stability
     - ``tools/lna_study.py --stability``
     - 2 min
   * - chosen
     - ``tools/lna_study.py --chosen``
     - 14 min
   * - bias
     - ``tools/lna_study.py --bias``
     - 3 min

Sweeps
======

Each sweep changes one choice of the sizing and lets the sizing retune the
rest, so Lg, Ls, Cd and Cc follow every point. The sweeps run the op, sp
and noise benches at ss_hot and ff_cold (``tools/lna_study.py --sweeps``).
NF and S11 are the worst over 2400 to 2483.5 MHz and S21 is at 2.44 GHz,
all in dB, and the last columns come from the sizing itself: M1's
drain current at tt, Lg's effective inductance, Lg's Q at 85 C from our
spiral model, and Cc.

M1's width at fixed current
---------------------------

.. list-table::
   :header-rows: 1

   * - M1 width um
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 90
     - 3.684
     - 14.84
     - -14.82
     - 2.023
     - 17.92
     - -17.94
     - 2.41
     - 14.85
     - 7.82
     - 47.6
   * - 120
     - 3.492
     - 14.96
     - -15.30
     - 1.918
     - 17.76
     - -15.96
     - 2.41
     - 13.02
     - 8.80
     - 54.2
   * - 135
     - 3.405
     - 15.23
     - -15.18
     - 1.866
     - 17.97
     - -14.98
     - 2.41
     - 12.27
     - 9.06
     - 56.3
   * - 150
     - 3.396
     - 15.19
     - -14.48
     - 1.872
     - 17.85
     - -14.04
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 165
     - 3.357
     - 15.32
     - -14.36
     - 1.851
     - 17.95
     - -13.29
     - 2.41
     - 11.20
     - 9.77
     - 64.1
   * - 180
     - 3.538
     - 15.22
     - -14.29
     - 1.961
     - 17.89
     - -12.84
     - 2.41
     - 11.02
     - 9.51
     - 72.7

NF at ss_hot follows Lg's Q more than M1's own noise. A wider M1 has more
Cgs, so the match needs a shorter Lg, and a shorter Lg fits a wider track
under the fill limit. At ten rows the sizing takes Lg on a 12 um track for
the first time. Eleven rows read 0.04 dB better at ss_hot, but a separate
run of the point at four corners (``tools/lna_study.py
h11_44:m1_rows=11,m1_fingers=33 --corners ss_hot,ff_hot,ff_cold,tt``)
drew 4.93 mA at ff_hot against 4.91 mA, a smaller margin on IDD, and at a
4.35 mA budget the same M1 read 3.50 dB at ss_hot. At twelve rows Lg drops
to four turns and NF rises again.

M1's finger width
-----------------

.. list-table::
   :header-rows: 1

   * - finger um
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 2.5, 10 rows of 6
     - 3.785
     - 14.49
     - -18.54
     - 2.094
     - 17.37
     - -19.69
     - 2.41
     - 11.56
     - 9.26
     - 76.1
   * - 3, 10 rows of 5
     - 3.575
     - 15.00
     - -15.99
     - 1.967
     - 17.80
     - -15.64
     - 2.41
     - 11.67
     - 9.57
     - 70.5
   * - 5, 10 rows of 3
     - 3.396
     - 15.19
     - -14.48
     - 1.872
     - 17.85
     - -14.04
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 6, 5 rows of 5
     - 3.467
     - 15.01
     - -16.67
     - 1.937
     - 17.67
     - -16.68
     - 2.41
     - 11.69
     - 9.26
     - 58.6
   * - 7.5, 5 rows of 4
     - 3.583
     - 14.54
     - -18.71
     - 1.996
     - 17.23
     - -20.46
     - 2.41
     - 11.82
     - 9.22
     - 57.9

At 150 um of gate, 5 um fingers read best at both corners. Wider fingers
raise the RF model's gate resistance, and narrower ones lose NF and S21
together. The two widest points put M1 in five rows, which the library's
three-finger rows allow only at these widths.

M1's current against IDD
------------------------

.. list-table::
   :header-rows: 1

   * - budget mA
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - IDD ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - IDD ff_cold
     - NF ff_hot
     - S21 ff_hot
     - S11 ff_hot
     - IDD ff_hot
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 4.2
     - 3.489
     - 15.21
     - -14.84
     - 3.89
     - 1.914
     - 18.02
     - -14.00
     - 4.49
     - 3.285
     - 15.02
     - -18.13
     - 4.68
     - 2.21
     - 11.86
     - 9.50
     - 62.2
   * - 4.3
     - 3.454
     - 15.25
     - -14.76
     - 3.98
     - 1.899
     - 17.99
     - -13.89
     - 4.59
     - 3.266
     - 15.00
     - -17.96
     - 4.78
     - 2.31
     - 11.87
     - 9.49
     - 60.9
   * - 4.4
     - 3.396
     - 15.19
     - -14.48
     - 4.08
     - 1.872
     - 17.85
     - -14.04
     - 4.70
     - 3.212
     - 14.95
     - -17.52
     - 4.91
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 4.5
     - 3.372
     - 15.24
     - -14.31
     - 4.18
     - 1.863
     - 17.85
     - -13.84
     - 4.80
     - 3.199
     - 14.95
     - -17.23
     - 5.02
     - 2.51
     - 11.82
     - 9.52
     - 61.2
   * - 4.6
     - 3.392
     - 15.33
     - -14.26
     - 4.27
     - 1.878
     - 17.96
     - -13.74
     - 4.91
     - 3.216
     - 15.08
     - -17.31
     - 5.12
     - 2.61
     - 11.91
     - 9.48
     - 67.3

M1's current buys 0.09 dB of NF at ss_hot from 2.21 to 2.41 mA and
almost nothing beyond, while IDD at ff_hot rises by about 0.1 mA with every
0.1 mA of budget and passes 5 mA at a 4.5 mA budget. The budget of 4.4 mA
is the largest that holds IDD at ff_hot.

Cex
---

.. list-table::
   :header-rows: 1

   * - Cex fF
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 100
     - 3.513
     - 15.26
     - -15.06
     - 1.980
     - 17.67
     - -12.38
     - 2.41
     - 13.12
     - 8.29
     - 53.7
   * - 120
     - 3.418
     - 15.35
     - -15.05
     - 1.911
     - 17.88
     - -13.21
     - 2.41
     - 12.52
     - 8.98
     - 57.8
   * - 150
     - 3.396
     - 15.19
     - -14.48
     - 1.872
     - 17.85
     - -14.04
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 200
     - 3.545
     - 15.19
     - -14.68
     - 1.911
     - 18.18
     - -15.71
     - 2.41
     - 10.82
     - 9.82
     - 74.9
   * - 250
     - 3.585
     - 14.96
     - -14.71
     - 1.879
     - 18.12
     - -17.45
     - 2.41
     - 9.73
     - 10.42
     - 78.6

A larger Cex lowers the Lg that the match needs, and the sizing then
finds a Lg of higher Q, but it also divides M1's gm over more capacitance.
Beyond 150 fF the second wins and NF rises. Below 150 fF Lg needs more
inductance on a narrower track.

Lg's geometry
-------------

.. list-table::
   :header-rows: 1

   * - Lg family
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 8 um, 4 turns
     - 3.516
     - 15.27
     - -14.85
     - 1.922
     - 18.03
     - -14.28
     - 2.41
     - 11.69
     - 8.25
     - 63.3
   * - 8 um, 5 turns
     - 3.458
     - 15.28
     - -14.61
     - 1.879
     - 18.02
     - -13.98
     - 2.41
     - 11.68
     - 8.66
     - 61.7
   * - 10 um, 4 turns
     - 3.465
     - 15.30
     - -14.65
     - 1.909
     - 18.03
     - -14.21
     - 2.41
     - 11.79
     - 8.81
     - 65.1
   * - 10 um, 5 turns
     - 3.414
     - 15.18
     - -14.56
     - 1.870
     - 17.86
     - -14.03
     - 2.41
     - 11.74
     - 9.24
     - 61.0
   * - 12 um, 4 turns
     - fails
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no lg spiral of 12.38 nH in its families
   * - 12 um, 5 turns
     - 3.396
     - 15.19
     - -14.48
     - 1.872
     - 17.85
     - -14.04
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 14 um, 4 turns
     - fails
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no lg spiral of 11.41 nH in its families
   * - 14 um, 5 turns
     - fails
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no lg spiral of 11.41 nH in its families
   * - 16 um, 4 turns
     - fails
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no lg spiral of 11.41 nH in its families
   * - 16 um, 5 turns
     - fails
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no lg spiral of 11.41 nH in its families

Each point holds Lg to one family of track width and turns from its first
refinement on, with the inner diameter solved for the inductance. NF
follows the family's Q at 85 C, and the sizing's own pick, 12 um and five
turns, is the best that fits. The 12 um, four-turn family and every 14 and
16 um family reach no diameter of the needed 11.4 to 12.4 nH inside the
fill limit, so those points fail in the sizing.

Rd
--

.. list-table::
   :header-rows: 1

   * - Rd ohm
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 500
     - 3.506
     - 15.06
     - -14.38
     - 1.943
     - 17.73
     - -14.41
     - 2.41
     - 11.96
     - 9.46
     - 81.7
   * - 700
     - 3.433
     - 15.35
     - -14.39
     - 1.898
     - 18.03
     - -14.21
     - 2.41
     - 11.88
     - 9.49
     - 75.3
   * - 900
     - 3.409
     - 15.34
     - -14.41
     - 1.882
     - 18.02
     - -14.10
     - 2.41
     - 11.83
     - 9.51
     - 69.1
   * - 1200
     - 3.396
     - 15.19
     - -14.48
     - 1.872
     - 17.85
     - -14.04
     - 2.41
     - 11.78
     - 9.53
     - 61.9

Rd sets the tank's loss. A larger Rd raises the cascode's gain, so the
stages behind it add less noise, and NF at ss_hot falls by 0.11 dB from
500 to 1200 ohm. The price is S22 at ff_cold, a stretch row, which rises
from -10.0 to -8.5 dB. These points ran no P1dB bench.

Cc and the gain split
---------------------

.. list-table::
   :header-rows: 1

   * - S21 asked dB
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 15
     - 3.432
     - 14.43
     - -14.86
     - 1.902
     - 16.95
     - -14.35
     - 2.61
     - 11.75
     - 9.54
     - 56.9
   * - 16
     - 3.396
     - 15.19
     - -14.48
     - 1.872
     - 17.85
     - -14.04
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 17
     - 3.458
     - 15.92
     - -14.68
     - 1.895
     - 18.85
     - -13.71
     - 2.18
     - 11.89
     - 9.48
     - 70.7

The sizing sets Cc for the S21 that it is asked for at tt, and it also
sizes M3's current for the output P1dB that this S21 implies, so M1 gets
what the budget leaves. Asking 16 dB reads best at ss_hot. At 17 dB M3
takes 2.06 mA and M1 only 2.18 mA, and NF rises.

The buffer and the output match
-------------------------------

The buffer's current follows its margin on the peak drain current at the
specification's P1dB and the transformed resistance of the output match.
In both sweeps the budget moves with M3's current, so M1 keeps 2.41 mA.

.. list-table::
   :header-rows: 1

   * - margin
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - P1dB ss_hot
     - S22 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - P1dB ff_cold
     - S22 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 1.1
     - 3.387
     - 15.26
     - -14.43
     - -17.20
     - -13.32
     - 1.862
     - 18.14
     - -13.90
     - -19.74
     - -9.78
     - 2.41
     - 11.80
     - 9.52
     - 69.8
   * - 1.3
     - 3.396
     - 15.19
     - -14.48
     - -17.22
     - -12.93
     - 1.872
     - 17.85
     - -14.04
     - -19.58
     - -8.53
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 1.5
     - 3.360
     - 15.38
     - -14.93
     - -17.36
     - -12.38
     - 1.853
     - 17.92
     - -14.39
     - -19.69
     - -7.71
     - 2.41
     - 11.65
     - 9.58
     - 58.6

.. list-table::
   :header-rows: 1

   * - R ohm
     - NF ss_hot
     - S21 ss_hot
     - S11 ss_hot
     - P1dB ss_hot
     - S22 ss_hot
     - NF ff_cold
     - S21 ff_cold
     - S11 ff_cold
     - P1dB ff_cold
     - S22 ff_cold
     - M1 mA
     - Lg nH
     - Lg Q 85 C
     - Cc fF
   * - 500
     - 3.381
     - 15.23
     - -14.90
     - -16.91
     - -15.13
     - 1.865
     - 18.01
     - -14.38
     - -19.14
     - -9.96
     - 2.41
     - 11.66
     - 9.58
     - 56.6
   * - 650
     - 3.396
     - 15.19
     - -14.48
     - -17.22
     - -12.93
     - 1.872
     - 17.85
     - -14.04
     - -19.58
     - -8.53
     - 2.41
     - 11.78
     - 9.53
     - 61.9
   * - 800
     - 3.375
     - 15.35
     - -14.44
     - -17.70
     - -11.29
     - 1.857
     - 17.96
     - -13.94
     - -20.19
     - -7.62
     - 2.41
     - 11.79
     - 9.52
     - 69.6

P1dB at ss_hot holds with more than 2.2 dB of margin at every point. At
ff_cold, where S21 is 2.7 dB above its value at ss_hot, P1dB reads 0.3 to
0.9 dB inside the limit, and it hardly moves with M3's current: the
compression there is not the buffer's. A lower match resistance helps
P1dB and S22 at ff_cold but takes 0.27 mA more IDD at 500 ohm, and 800 ohm
misses P1dB at ff_cold. We keep 650 ohm and a margin of 1.3.

The pick
========

The candidates run the op, sp, noise, p1db and iip3 benches at ss_hot,
ff_cold and ff_hot (``tools/lna_study.py --pick``). Their smallest margin
is taken in dB over S11, S21, NF, P1dB, IIP3 and IDD, with IDD's margin as
the power ratio 10 log(5 mA / IDD).

.. list-table::
   :header-rows: 1

   * - Point
     - Choices against the defaults
     - s11_band ss_hot
     - s21 ss_hot
     - nf ss_hot
     - p1db ss_hot
     - iip3 ss_hot
     - idd ss_hot
     - s11_band ff_cold
     - s21 ff_cold
     - nf ff_cold
     - p1db ff_cold
     - iip3 ff_cold
     - idd ff_cold
     - s11_band ff_hot
     - s21 ff_hot
     - nf ff_hot
     - p1db ff_hot
     - iip3 ff_hot
     - idd ff_hot
     - Smallest margin
   * - budget43
     - idd_budget_ma 4.3
     - -14.76
     - 15.25
     - 3.45
     - -17.38
     - -7.47
     - 3.98
     - -13.89
     - 17.99
     - 1.90
     - -19.77
     - -7.17
     - 4.59
     - -17.96
     - 15.00
     - 3.27
     - -17.68
     - -6.07
     - 4.78
     - 0.05 (nf, ss_hot)
   * - budget45
     - idd_budget_ma 4.5
     - -14.31
     - 15.24
     - 3.37
     - -17.24
     - -7.15
     - 4.18
     - -13.84
     - 17.85
     - 1.86
     - -19.55
     - -6.63
     - 4.80
     - -17.23
     - 14.95
     - 3.20
     - -17.53
     - -5.68
     - 5.02
     - -0.01 (idd, ff_hot)
   * - defaults
     - none
     - -14.48
     - 15.19
     - 3.40
     - -17.22
     - -7.22
     - 4.08
     - -14.04
     - 17.85
     - 1.87
     - -19.58
     - -6.75
     - 4.70
     - -17.52
     - 14.95
     - 3.21
     - -17.54
     - -5.88
     - 4.91
     - 0.08 (idd, ff_hot)
   * - first_cut
     - bias_law constant_gm, cex 2e-13, cin 4e-12, idd_budget_ma 4.5, m1_fingers 24, m1_rows 6, output_loss 0, rd 500
     - -16.66
     - 14.49
     - 3.77
     - -16.17
     - -5.94
     - 4.41
     - -19.91
     - 16.76
     - 2.13
     - -17.54
     - -6.46
     - 4.44
     - -15.80
     - 15.87
     - 3.26
     - -17.32
     - -5.85
     - 6.61
     - -1.21 (idd, ff_hot)
   * - rows8
     - m1_fingers 24, m1_rows 8
     - -15.30
     - 14.96
     - 3.49
     - -17.18
     - -7.74
     - 4.09
     - -15.96
     - 17.76
     - 1.92
     - -19.68
     - -7.54
     - 4.68
     - -21.16
     - 14.68
     - 3.33
     - -17.62
     - -6.56
     - 4.86
     - 0.01 (nf, ss_hot)

The defaults have the largest smallest margin, 0.079 dB on IDD at
ff_hot (4.91 mA). Their NF at ss_hot keeps 0.10 dB and their P1dB at
ff_cold 0.42 dB. A budget of 4.3 mA moves the smallest margin to NF at
ss_hot (0.046 dB), 4.5 mA misses IDD at ff_hot, and eight rows of M1 leave
NF 0.008 dB inside the limit. The first cut of the sizing, with the
constant-gm reference, misses NF at ss_hot and IDD at ff_hot. Against it
the defaults give up 2 dB of P1dB at ff_cold, where the higher gain of the
re-sized block compresses earlier.

IDD by branch
=============

The sizing's own operating point of the chosen block splits IDD by the
pmos devices that draw from VDD (``tools/lna_study.py --chosen``). Currents
are in mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 and M2
     - M3
     - reference
     - start-up
     - mirrors
     - IDD
   * - tt
     - 2.412
     - 1.832
     - 0.079
     - 0.012
     - 0.119
     - 4.455
   * - ss_hot
     - 2.187
     - 1.699
     - 0.073
     - 0.009
     - 0.112
     - 4.080
   * - ff_cold
     - 2.572
     - 1.900
     - 0.082
     - 0.018
     - 0.124
     - 4.695
   * - ff_hot
     - 2.750
     - 1.938
     - 0.084
     - 0.014
     - 0.125
     - 4.911
   * - ss_cold
     - 2.036
     - 1.648
     - 0.061
     - 0.011
     - 0.107
     - 3.864
   * - ff_hot_low
     - 2.561
     - 1.849
     - 0.082
     - 0.011
     - 0.123
     - 4.626
   * - sf
     - 2.478
     - 1.914
     - 0.084
     - 0.013
     - 0.126
     - 4.615
   * - fs
     - 2.346
     - 1.745
     - 0.075
     - 0.012
     - 0.112
     - 4.290
   * - ss_hot_bcs
     - 2.557
     - 1.979
     - 0.081
     - 0.009
     - 0.136
     - 4.761
   * - ff_cold_wcs
     - 2.131
     - 1.564
     - 0.065
     - 0.018
     - 0.098
     - 3.876

M1 and M2 take 2.04 to 2.75 mA and M3 1.56 to 1.98 mA over the corners
and crossings. The two reference cores draw 61 to 84 uA, the four mirror
branches 98 to 136 uA and the two start-up pull-ups 9 to 18 uA, so the bias
generator costs about 5 % of IDD. The branches add up to the supply current
within 1 uA at every corner. IDD is largest at ff_hot, 4.91 mA, where the
blend still lets M1 and M3 run 1.14 and 1.06 times their tt currents.

La
==

La runs in series from the drain of M1 to the source of M2 and resonates
the midpoint's capacitance at 2.44 GHz. ``tools/lna_study.py --la`` runs
the committed block with La at its value as sized, at half and at twice
that value, and as a shunt branch from the midpoint to a 20 pF bypass MIM
with M2's source on the midpoint, nothing else retuned. The midpoint bench
gives the swing at the drain of M1 for a -20 dBm tone at 2.44 GHz from a
transient and from .ac, and the midpoint's impedance from an .ac current
into it with both ports terminated.

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - La nH
     - spiral
     - S11 dB
     - mu 0.1GHz
     - mu_min @ GHz
     - mu_min 1-10GHz @ GHz
     - swing mV
     - swing ac mV
     - Z ohm
     - NF dB
     - S21 dB
   * - series, as sized
     - tt
     - 4.90
     - w 14 um, s 2.1 um, d 230.42 um, 3 turns
     - -14.78
     - 1.06659
     - 1.06659 @ 0.1
     - 1.0721 @ 1.23
     - 218.8
     - 224.7
     - 129.9+54.4j
     - 2.61
     - 16.76
   * - series, as sized
     - ss_hot
     - 4.90
     - w 14 um, s 2.1 um, d 230.42 um, 3 turns
     - -14.48
     - 1.06010
     - 1.06010 @ 0.1
     - 1.0695 @ 1.17
     - 192.1
     - 197.1
     - 120.4+52.0j
     - 3.40
     - 15.19
   * - series, as sized
     - ff_cold
     - 4.90
     - w 14 um, s 2.1 um, d 230.42 um, 3 turns
     - -14.04
     - 1.07432
     - 1.07432 @ 0.1
     - 1.0765 @ 1.29
     - 250.5
     - 258.7
     - 142.2+59.1j
     - 1.87
     - 17.85
   * - series, half
     - tt
     - 2.45
     - w 16 um, s 2.1 um, d 256.17 um, 2 turns
     - -13.71
     - 1.06659
     - 1.06659 @ 0.1
     - 1.0724 @ 1.23
     - 121.9
     - 123.1
     - 66.2+39.6j
     - 2.93
     - 15.32
   * - series, half
     - ss_hot
     - 2.45
     - w 16 um, s 2.1 um, d 256.17 um, 2 turns
     - -13.45
     - 1.06010
     - 1.06010 @ 0.1
     - 1.0697 @ 1.17
     - 107.8
     - 108.9
     - 63.6+34.8j
     - 3.80
     - 13.76
   * - series, half
     - ff_cold
     - 2.45
     - w 16 um, s 2.1 um, d 256.17 um, 2 turns
     - -14.33
     - 1.07432
     - 1.07432 @ 0.1
     - 1.0770 @ 1.29
     - 138.4
     - 139.5
     - 68.6+46.8j
     - 2.13
     - 16.40
   * - series, twice
     - tt
     - 9.80
     - w 14 um, s 2.1 um, d 235.14 um, 4 turns
     - -4.42
     - 1.06659
     - 1.06659 @ 0.1
     - 1.0714 @ 1.23
     - 354.9
     - 363.4
     - 221.2-54.6j
     - 2.58
     - 16.66
   * - series, twice
     - ss_hot
     - 9.80
     - w 14 um, s 2.1 um, d 235.14 um, 4 turns
     - -4.88
     - 1.06010
     - 1.06010 @ 0.1
     - 1.0690 @ 1.17
     - 326.1
     - 335.5
     - 220.3-37.3j
     - 3.30
     - 15.47
   * - series, twice
     - ff_cold
     - 9.80
     - w 14 um, s 2.1 um, d 235.14 um, 4 turns
     - -3.75
     - 1.07432
     - 1.07432 @ 0.1
     - 1.0753 @ 1.29
     - 385.0
     - 392.8
     - 221.8-74.2j
     - 1.88
     - 17.22
   * - shunt, as sized, 20 pF bypass
     - tt
     - 4.90
     - w 14 um, s 2.1 um, d 230.42 um, 3 turns
     - -8.86
     - 1.06659
     - 1.06659 @ 0.1
     - 1.0888 @ 1.02
     - 44.0
     - 44.0
     - 22.0+16.7j
     - 3.66
     - 12.06
   * - shunt, as sized, 20 pF bypass
     - ss_hot
     - 4.90
     - w 14 um, s 2.1 um, d 230.42 um, 3 turns
     - -9.75
     - 1.06010
     - 1.06010 @ 0.1
     - 1.0876 @ 1.29
     - 42.4
     - 42.4
     - 23.8+15.2j
     - 4.58
     - 10.88
   * - shunt, as sized, 20 pF bypass
     - ff_cold
     - 4.90
     - w 14 um, s 2.1 um, d 230.42 um, 3 turns
     - -8.11
     - 1.07432
     - 1.07432 @ 0.1
     - 1.0895 @ 1.02
     - 44.7
     - 44.8
     - 19.5+18.2j
     - 2.77
     - 12.59

Only La at its value as sized holds S11 and NF. At half that value the
midpoint is no longer resonant, its swing halves, S11 stays inside the
limit but NF rises by 0.3 to 0.4 dB and S21 falls by 1.4 to 1.5 dB. At
twice the value the midpoint's impedance rises to about 220 ohm, the swing
grows by 1.5 to 1.7 times and the input match is lost (S11 -3.8 to
-4.9 dB), which is review finding R1's case. As a shunt branch La holds the
midpoint at about 44 mV but S11 reads -8.1 to -9.8 dB, NF rises by 0.9 to
1.2 dB and S21 falls by 4.3 to 5.3 dB. mu at 0.1 GHz is the same in every
case, because RLOUT sets it, and the least mu from 1 GHz up is 1.069 or more.

Stability below the band
========================

``tools/lna_study.py --stability`` takes RLOUT out of the committed block
and puts each candidate loss in its place, nothing retuned, and runs the sp
and noise benches at the four corners. mu is read from the sp bench's
sweep from 0.1 to 10 GHz, and mu' is the source side's.

.. list-table::
   :header-rows: 1

   * - loss
     - corner
     - mu 0.1GHz
     - mu_min
     - at GHz
     - mu' 0.1GHz
     - NF dB
     - dNF dB
     - S21 dB
     - dS21 dB
     - S11 dB
     - S22 dB
   * - none
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.00642
     - 2.606
     - +0.000
     - 16.94
     - +0.000
     - -14.78
     - -10.31
   * - none
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.00609
     - 3.393
     - +0.000
     - 15.34
     - +0.000
     - -14.48
     - -12.12
   * - none
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.00679
     - 1.870
     - +0.000
     - 18.06
     - +0.000
     - -14.04
     - -7.80
   * - none
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.00671
     - 3.207
     - +0.000
     - 15.15
     - +0.000
     - -17.55
     - -8.51
   * - RB1 10 kohm
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.01053
     - 2.619
     - +0.014
     - 16.93
     - -0.013
     - -14.81
     - -10.31
   * - RB1 10 kohm
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.00989
     - 3.407
     - +0.013
     - 15.33
     - -0.011
     - -14.50
     - -12.12
   * - RB1 10 kohm
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.01123
     - 1.883
     - +0.013
     - 18.05
     - -0.014
     - -14.06
     - -7.80
   * - RB1 10 kohm
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.01110
     - 3.223
     - +0.016
     - 15.14
     - -0.013
     - -17.61
     - -8.50
   * - RB1 5 kohm
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.01812
     - 2.646
     - +0.040
     - 16.90
     - -0.037
     - -14.91
     - -10.31
   * - RB1 5 kohm
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.01707
     - 3.433
     - +0.039
     - 15.31
     - -0.033
     - -14.60
     - -12.12
   * - RB1 5 kohm
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.01918
     - 1.908
     - +0.038
     - 18.02
     - -0.040
     - -14.17
     - -7.80
   * - RB1 5 kohm
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.01900
     - 3.255
     - +0.048
     - 15.11
     - -0.039
     - -17.79
     - -8.50
   * - RB1 2 kohm
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.03517
     - 2.722
     - +0.116
     - 16.84
     - -0.105
     - -15.27
     - -10.30
   * - RB1 2 kohm
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.03433
     - 3.508
     - +0.115
     - 15.25
     - -0.095
     - -14.93
     - -12.12
   * - RB1 2 kohm
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.03560
     - 1.980
     - +0.110
     - 17.95
     - -0.114
     - -14.51
     - -7.79
   * - RB1 2 kohm
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.03535
     - 3.347
     - +0.140
     - 15.04
     - -0.114
     - -18.39
     - -8.50
   * - RB1 1 kohm
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.04839
     - 2.840
     - +0.234
     - 16.73
     - -0.210
     - -15.85
     - -10.29
   * - RB1 1 kohm
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.04984
     - 3.626
     - +0.233
     - 15.15
     - -0.193
     - -15.47
     - -12.12
   * - RB1 1 kohm
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.04646
     - 2.091
     - +0.220
     - 17.83
     - -0.227
     - -15.07
     - -7.77
   * - RB1 1 kohm
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.04585
     - 3.489
     - +0.282
     - 14.92
     - -0.228
     - -19.39
     - -8.49
   * - 200 ohm in series with CB1 and CB3
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.00639
     - 2.605
     - -0.001
     - 16.94
     - +0.000
     - -14.78
     - -10.31
   * - 200 ohm in series with CB1 and CB3
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.00606
     - 3.393
     - -0.001
     - 15.34
     - +0.001
     - -14.47
     - -12.13
   * - 200 ohm in series with CB1 and CB3
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.00677
     - 1.870
     - -0.001
     - 18.06
     - +0.001
     - -14.04
     - -7.80
   * - 200 ohm in series with CB1 and CB3
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.00669
     - 3.206
     - -0.001
     - 15.15
     - +0.000
     - -17.54
     - -8.51
   * - 1000 ohm in series with CB1 and CB3
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.00632
     - 2.605
     - -0.001
     - 16.94
     - +0.000
     - -14.78
     - -10.32
   * - 1000 ohm in series with CB1 and CB3
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.00599
     - 3.393
     - -0.001
     - 15.34
     - +0.000
     - -14.47
     - -12.13
   * - 1000 ohm in series with CB1 and CB3
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.00670
     - 1.869
     - -0.001
     - 18.06
     - +0.001
     - -14.04
     - -7.81
   * - 1000 ohm in series with CB1 and CB3
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.00662
     - 3.206
     - -0.001
     - 15.15
     - +0.000
     - -17.54
     - -8.51
   * - RFOUT to VSS 10 kohm
     - tt
     - 1.01014
     - 1.01014
     - 0.1
     - 1.00642
     - 2.606
     - +0.000
     - 16.91
     - -0.029
     - -14.78
     - -10.42
   * - RFOUT to VSS 10 kohm
     - ss_hot
     - 1.00914
     - 1.00914
     - 0.1
     - 1.00609
     - 3.394
     - +0.000
     - 15.32
     - -0.023
     - -14.47
     - -12.25
   * - RFOUT to VSS 10 kohm
     - ff_cold
     - 1.01135
     - 1.01135
     - 0.1
     - 1.00679
     - 1.871
     - +0.000
     - 18.03
     - -0.034
     - -14.04
     - -7.91
   * - RFOUT to VSS 10 kohm
     - ff_hot
     - 1.01114
     - 1.01114
     - 0.1
     - 1.00671
     - 3.208
     - +0.001
     - 15.12
     - -0.034
     - -17.54
     - -8.60
   * - RFOUT to VSS 5 kohm
     - tt
     - 1.02020
     - 1.02020
     - 0.1
     - 1.00642
     - 2.607
     - +0.001
     - 16.88
     - -0.056
     - -14.78
     - -10.55
   * - RFOUT to VSS 5 kohm
     - ss_hot
     - 1.01819
     - 1.01819
     - 0.1
     - 1.00609
     - 3.394
     - +0.001
     - 15.29
     - -0.047
     - -14.48
     - -12.37
   * - RFOUT to VSS 5 kohm
     - ff_cold
     - 1.02261
     - 1.02261
     - 0.1
     - 1.00679
     - 1.871
     - +0.001
     - 18.00
     - -0.066
     - -14.04
     - -8.02
   * - RFOUT to VSS 5 kohm
     - ff_hot
     - 1.02220
     - 1.02220
     - 0.1
     - 1.00671
     - 3.209
     - +0.001
     - 15.09
     - -0.064
     - -17.54
     - -8.72
   * - RFOUT to VSS 2 kohm
     - tt
     - 1.05014
     - 1.05014
     - 0.1
     - 1.00642
     - 2.608
     - +0.002
     - 16.80
     - -0.136
     - -14.78
     - -10.90
   * - RFOUT to VSS 2 kohm
     - ss_hot
     - 1.04522
     - 1.04522
     - 0.1
     - 1.00609
     - 3.396
     - +0.002
     - 15.23
     - -0.116
     - -14.48
     - -12.73
   * - RFOUT to VSS 2 kohm
     - ff_cold
     - 1.05603
     - 1.05603
     - 0.1
     - 1.00679
     - 1.872
     - +0.001
     - 17.90
     - -0.160
     - -14.04
     - -8.35
   * - RFOUT to VSS 2 kohm
     - ff_hot
     - 1.05515
     - 1.05515
     - 0.1
     - 1.00671
     - 3.211
     - +0.003
     - 15.00
     - -0.153
     - -17.52
     - -9.03
   * - RFOUT to VSS 1.8 kohm
     - tt
     - 1.05565
     - 1.05565
     - 0.1
     - 1.00642
     - 2.608
     - +0.002
     - 16.79
     - -0.150
     - -14.78
     - -10.97
   * - RFOUT to VSS 1.8 kohm
     - ss_hot
     - 1.05021
     - 1.05021
     - 0.1
     - 1.00609
     - 3.396
     - +0.002
     - 15.21
     - -0.128
     - -14.48
     - -12.80
   * - RFOUT to VSS 1.8 kohm
     - ff_cold
     - 1.06216
     - 1.06216
     - 0.1
     - 1.00679
     - 1.872
     - +0.002
     - 17.89
     - -0.176
     - -14.04
     - -8.41
   * - RFOUT to VSS 1.8 kohm
     - ff_hot
     - 1.06122
     - 1.06122
     - 0.1
     - 1.00671
     - 3.211
     - +0.004
     - 14.98
     - -0.169
     - -17.52
     - -9.09
   * - RFOUT to VSS 1.5 kohm
     - tt
     - 1.06659
     - 1.06659
     - 0.1
     - 1.00642
     - 2.608
     - +0.002
     - 16.76
     - -0.178
     - -14.78
     - -11.09
   * - RFOUT to VSS 1.5 kohm
     - ss_hot
     - 1.06010
     - 1.06010
     - 0.1
     - 1.00609
     - 3.396
     - +0.003
     - 15.19
     - -0.153
     - -14.48
     - -12.93
   * - RFOUT to VSS 1.5 kohm
     - ff_cold
     - 1.07432
     - 1.07432
     - 0.1
     - 1.00679
     - 1.872
     - +0.002
     - 17.85
     - -0.209
     - -14.04
     - -8.53
   * - RFOUT to VSS 1.5 kohm
     - ff_hot
     - 1.07328
     - 1.07328
     - 0.1
     - 1.00671
     - 3.212
     - +0.004
     - 14.95
     - -0.201
     - -17.52
     - -9.20
   * - RFOUT to VSS 1 kohm
     - tt
     - 1.09912
     - 1.09912
     - 0.1
     - 1.00642
     - 2.609
     - +0.003
     - 16.68
     - -0.259
     - -14.79
     - -11.47
   * - RFOUT to VSS 1 kohm
     - ss_hot
     - 1.08962
     - 1.08962
     - 0.1
     - 1.00609
     - 3.398
     - +0.004
     - 15.12
     - -0.224
     - -14.49
     - -13.33
   * - RFOUT to VSS 1 kohm
     - ff_cold
     - 1.11037
     - 1.11037
     - 0.1
     - 1.00679
     - 1.873
     - +0.003
     - 17.76
     - -0.304
     - -14.04
     - -8.87
   * - RFOUT to VSS 1 kohm
     - ff_hot
     - 1.10916
     - 1.10916
     - 0.1
     - 1.00671
     - 3.214
     - +0.006
     - 14.86
     - -0.293
     - -17.50
     - -9.54
   * - RFIN to VSS 5 kohm
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.02670
     - 2.657
     - +0.051
     - 16.90
     - -0.044
     - -14.98
     - -10.30
   * - RFIN to VSS 5 kohm
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.02434
     - 3.443
     - +0.050
     - 15.30
     - -0.040
     - -14.67
     - -12.12
   * - RFIN to VSS 5 kohm
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.02952
     - 1.918
     - +0.048
     - 18.01
     - -0.047
     - -14.22
     - -7.80
   * - RFIN to VSS 5 kohm
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.02902
     - 3.269
     - +0.062
     - 15.10
     - -0.049
     - -17.88
     - -8.51
   * - RFIN to VSS 2 kohm
     - tt
     - 1.00004
     - 1.00004
     - 0.1
     - 1.05683
     - 2.730
     - +0.124
     - 16.83
     - -0.108
     - -15.22
     - -10.29
   * - RFIN to VSS 2 kohm
     - ss_hot
     - 1.00005
     - 1.00005
     - 0.1
     - 1.05152
     - 3.517
     - +0.123
     - 15.24
     - -0.100
     - -14.91
     - -12.12
   * - RFIN to VSS 2 kohm
     - ff_cold
     - 1.00003
     - 1.00003
     - 0.1
     - 1.06316
     - 1.987
     - +0.117
     - 17.95
     - -0.116
     - -14.42
     - -7.78
   * - RFIN to VSS 2 kohm
     - ff_hot
     - 1.00004
     - 1.00004
     - 0.1
     - 1.06219
     - 3.358
     - +0.151
     - 15.03
     - -0.120
     - -18.30
     - -8.50
   * - RFOUT to VSS 2 kohm and RB1 2 kohm
     - tt
     - 1.05014
     - 1.05014
     - 0.1
     - 1.03517
     - 2.724
     - +0.118
     - 16.70
     - -0.240
     - -15.27
     - -10.89
   * - RFOUT to VSS 2 kohm and RB1 2 kohm
     - ss_hot
     - 1.04522
     - 1.04522
     - 0.1
     - 1.03433
     - 3.510
     - +0.117
     - 15.13
     - -0.212
     - -14.93
     - -12.73
   * - RFOUT to VSS 2 kohm and RB1 2 kohm
     - ff_cold
     - 1.05603
     - 1.05603
     - 0.1
     - 1.03560
     - 1.982
     - +0.111
     - 17.79
     - -0.274
     - -14.51
     - -8.34
   * - RFOUT to VSS 2 kohm and RB1 2 kohm
     - ff_hot
     - 1.05515
     - 1.05515
     - 0.1
     - 1.03535
     - 3.350
     - +0.143
     - 14.88
     - -0.267
     - -18.37
     - -9.03

Without a loss mu at 0.1 GHz reads 1.00003 to 1.00005, a pass by rounding
only. Below the band the DC blocks leave both ports almost lossless, and mu
there is close to 1/|S22|, so only a loss on the output side lifts it. A
lower RB1 or a shunt at RFIN raises mu' alone and costs NF, and a resistor
in series with the bias decoupling changes nothing. A shunt rppd from RFOUT
to VSS lifts mu at every corner for 0.002 to 0.006 dB of NF. At 1.8 kohm
mu reads 1.050 at ss_hot, just at the margin of 0.05 that we asked of it,
so we keep 1.5 kohm, which holds 1.060 to 1.074 at the four corners for
0.15 to 0.21 dB of S21 and lifts S22 at ff_hot from -8.5 to -9.2 dB. With
the loss in place the least mu over the whole sweep is still at 0.1 GHz.
A test holds the bench's mu against the hand S-parameters of a resistive
pad. One-off runs on an earlier point of the study matched mu at 0.1 GHz
with the 1.8 kohm loss to (R + 50)/(R - 50), R being the rppd's resistance
at each corner, within 1e-4.

The bias law
============

``tools/lna_study.py --bias`` sizes each law at tt for the same reference
and branch currents and runs the op, sp and noise benches at the four
corners and the six crossings. M1's and M3's currents and gm are the
sizing's operating point. The start-up bench then runs both ramps for the
picked law at every corner.

.. list-table::
   :header-rows: 1

   * - Law
     - Corner
     - M1 mA
     - gm1 mS
     - M3 mA
     - gm3 mS
     - IDD mA
     - NF dB
     - S21 dB
     - S11 dB
   * - blend
     - tt
     - 2.412
     - 26.92
     - 1.832
     - 12.80
     - 4.455
     - 2.608
     - 16.76
     - -14.78
   * - blend
     - ss_hot
     - 2.187
     - 23.84
     - 1.699
     - 11.03
     - 4.080
     - 3.396
     - 15.19
     - -14.48
   * - blend
     - ff_cold
     - 2.572
     - 30.14
     - 1.900
     - 14.26
     - 4.695
     - 1.872
     - 17.85
     - -14.04
   * - blend
     - ff_hot
     - 2.750
     - 27.37
     - 1.938
     - 12.49
     - 4.911
     - 3.212
     - 14.95
     - -17.52
   * - blend
     - ss_cold
     - 2.036
     - 26.46
     - 1.648
     - 12.72
     - 3.864
     - 1.985
     - 18.37
     - -12.21
   * - blend
     - ff_hot_low
     - 2.561
     - 26.18
     - 1.849
     - 12.14
     - 4.626
     - 3.298
     - 14.36
     - -17.04
   * - blend
     - sf
     - 2.478
     - 27.78
     - 1.914
     - 13.00
     - 4.615
     - 2.564
     - 17.12
     - -15.30
   * - blend
     - fs
     - 2.346
     - 26.45
     - 1.745
     - 12.57
     - 4.290
     - 2.638
     - 16.52
     - -14.34
   * - blend
     - ss_hot_bcs
     - 2.557
     - 26.52
     - 1.979
     - 11.96
     - 4.761
     - 3.256
     - 14.78
     - -20.77
   * - blend
     - ff_cold_wcs
     - 2.131
     - 26.43
     - 1.564
     - 12.61
     - 3.876
     - 2.012
     - 17.96
     - -11.59
   * - constant_gm
     - tt
     - 2.409
     - 26.90
     - 1.826
     - 12.78
     - 4.439
     - 2.606
     - 16.79
     - -14.80
   * - constant_gm
     - ss_hot
     - 2.315
     - 24.79
     - 1.790
     - 11.35
     - 4.311
     - 3.328
     - 15.54
     - -14.54
   * - constant_gm
     - ff_cold
     - 2.399
     - 28.71
     - 1.765
     - 13.61
     - 4.362
     - 1.912
     - 17.55
     - -14.07
   * - constant_gm
     - ff_hot
     - 3.646
     - 33.28
     - 2.615
     - 14.89
     - 6.568
     - 2.967
     - 16.34
     - -16.99
   * - constant_gm
     - ss_cold
     - 1.495
     - 21.47
     - 1.219
     - 10.64
     - 2.846
     - 2.233
     - 16.59
     - -11.87
   * - constant_gm
     - ff_hot_low
     - 3.310
     - 31.29
     - 2.414
     - 14.22
     - 6.013
     - 3.050
     - 15.68
     - -16.59
   * - constant_gm
     - sf
     - 2.384
     - 27.04
     - 1.837
     - 12.70
     - 4.428
     - 2.593
     - 16.94
     - -15.32
   * - constant_gm
     - fs
     - 2.434
     - 27.15
     - 1.810
     - 12.85
     - 4.447
     - 2.602
     - 16.75
     - -14.34
   * - constant_gm
     - ss_hot_bcs
     - 2.874
     - 28.68
     - 2.202
     - 12.62
     - 5.341
     - 3.147
     - 15.35
     - -20.68
   * - constant_gm
     - ff_cold_wcs
     - 1.925
     - 24.59
     - 1.405
     - 11.77
     - 3.483
     - 2.089
     - 17.40
     - -11.49
   * - resistor
     - tt
     - 2.410
     - 26.91
     - 1.827
     - 12.78
     - 4.396
     - 2.597
     - 16.93
     - -14.75
   * - resistor
     - ss_hot
     - 1.873
     - 21.43
     - 1.453
     - 10.11
     - 3.451
     - 3.584
     - 14.38
     - -14.44
   * - resistor
     - ff_cold
     - 3.086
     - 34.20
     - 2.291
     - 15.98
     - 5.583
     - 1.770
     - 18.84
     - -13.90
   * - resistor
     - ff_hot
     - 3.162
     - 30.16
     - 2.246
     - 13.64
     - 5.609
     - 3.065
     - 15.86
     - -17.07
   * - resistor
     - ss_cold
     - 1.815
     - 24.50
     - 1.471
     - 11.91
     - 3.412
     - 2.059
     - 17.90
     - -12.09
   * - resistor
     - ff_hot_low
     - 2.631
     - 26.68
     - 1.898
     - 12.34
     - 4.699
     - 3.248
     - 14.70
     - -16.89
   * - resistor
     - sf
     - 2.437
     - 27.46
     - 1.878
     - 12.87
     - 4.480
     - 2.566
     - 17.21
     - -15.26
   * - resistor
     - fs
     - 2.388
     - 26.78
     - 1.774
     - 12.70
     - 4.315
     - 2.610
     - 16.79
     - -14.31
   * - resistor
     - ss_hot_bcs
     - 2.094
     - 23.15
     - 1.623
     - 10.76
     - 3.860
     - 3.475
     - 13.90
     - -21.07
   * - resistor
     - ff_cold_wcs
     - 2.722
     - 31.36
     - 2.012
     - 14.77
     - 4.911
     - 1.848
     - 19.42
     - -11.80
   * - triode
     - tt
     - 2.409
     - 26.90
     - 1.826
     - 12.78
     - 4.439
     - 2.599
     - 16.92
     - -14.76
   * - triode
     - ss_hot
     - 1.680
     - 19.88
     - 1.305
     - 9.50
     - 3.125
     - 3.755
     - 13.62
     - -14.44
   * - triode
     - ff_cold
     - 3.552
     - 37.64
     - 2.648
     - 17.42
     - 6.514
     - 1.712
     - 19.38
     - -13.88
   * - triode
     - ff_hot
     - 2.613
     - 26.42
     - 1.832
     - 12.07
     - 4.647
     - 3.249
     - 14.85
     - -17.60
   * - triode
     - ss_cold
     - 2.375
     - 29.32
     - 1.907
     - 13.80
     - 4.503
     - 1.885
     - 19.29
     - -12.41
   * - triode
     - ff_hot_low
     - 2.170
     - 23.32
     - 1.549
     - 10.88
     - 3.891
     - 3.485
     - 13.55
     - -17.45
   * - triode
     - sf
     - 2.322
     - 26.56
     - 1.790
     - 12.52
     - 4.313
     - 2.607
     - 16.95
     - -15.27
   * - triode
     - fs
     - 2.494
     - 27.61
     - 1.856
     - 13.05
     - 4.558
     - 2.575
     - 17.02
     - -14.30
   * - triode
     - ss_hot_bcs
     - 1.680
     - 19.88
     - 1.305
     - 9.50
     - 3.125
     - 3.835
     - 12.45
     - -21.94
   * - triode
     - ff_cold_wcs
     - 3.552
     - 37.64
     - 2.648
     - 17.42
     - 6.514
     - 1.722
     - 20.60
     - -12.04

.. list-table::
   :header-rows: 1

   * - Law
     - Smallest margin dB
     - Row
     - Corner
   * - blend
     - 0.078
     - idd
     - ff_hot
   * - constant_gm
     - -1.185
     - idd
     - ff_hot
   * - resistor
     - -0.499
     - idd
     - ff_hot
   * - triode
     - -1.149
     - idd
     - ff_cold

Every law that rests on rppd carries its 10 % corner, and the lock pairs
fast transistors with low-resistance passives. The constant-gm reference
holds gm times R, and in strong inversion its current goes as 1/(mu R^2),
so at 85 C with fast passives it runs M1 at 1.5 times its tt current, and
IDD reads 6.57 mA at ff_hot, 6.01 mA at ff, 85 C and 1.14 V, and 5.34 mA
at ss with fast passives. The resistor-referenced mirror follows the supply
and the threshold, so IDD reads 5.58 mA at ff_cold and 5.61 mA at ff_hot,
and NF 3.58 dB at ss_hot. The triode beta multiplier does not follow rppd
at all, but its current goes as the triode's beta times (VDD - Vth)^2,
which runs the wrong way at both ends: IDD 6.51 mA at ff_cold, NF 3.76 dB
at ss_hot and 3.84 dB at ss with fast passives. The blend takes a quarter
of its current from a constant-gm core and the rest from a threshold core,
whose Vgs/R falls with temperature, and it holds every row at every corner
and crossing. Against the constant-gm reference it gives up 0.07 dB of NF
at ss_hot. The start-up bench's two ramps end within 3e-5 % of the
operating point at every corner and crossing:

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_err_pct
     - IDD op mA
     - IDD after 10 us mA
     - IDD after 10 ms mA
   * - tt
     - 7.2e-07
     - 4.455
     - 4.455
     - 4.455
   * - ss_hot
     - 1.5e-05
     - 4.080
     - 4.080
     - 4.080
   * - ff_cold
     - 8.2e-07
     - 4.695
     - 4.695
     - 4.695
   * - ff_hot
     - 9.7e-07
     - 4.911
     - 4.911
     - 4.911
   * - ss_cold
     - 1.2e-05
     - 3.864
     - 3.864
     - 3.864
   * - ff_hot_low
     - 9.8e-07
     - 4.626
     - 4.626
     - 4.626
   * - sf
     - 8.7e-07
     - 4.615
     - 4.615
     - 4.615
   * - fs
     - 8.9e-07
     - 4.290
     - 4.290
     - 4.290
   * - ss_hot_bcs
     - 3e-05
     - 4.761
     - 4.761
     - 4.761
   * - ff_cold_wcs
     - 1.8e-06
     - 3.876
     - 3.876
     - 3.876

Rows out of reach
=================

Every locked row holds on the schematic at the four corners of
``signoff/lna.toml`` and at the six crossings ("The LNA at the
crossings"), so the study leaves no locked row out of reach. Two stretch
rows miss. signoff prints them and does not hold them.

S22 misses at ff_cold and ff_hot. These runs tried to close it, each with
its best figure:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Best S22
     - Cost
   * - RLOUT from RFOUT to VSS, 1 kohm to 10 kohm
     - ``tools/lna_study.py --stability``
     - -9.5 dB at ff_hot and -8.9 dB at ff_cold with 1 kohm
     - 0.3 dB of S21
   * - The output match to 500 ohm in place of 650 ohm
     - ``tools/lna_study.py --sweeps`` (sweep match)
     - -9.96 dB at ff_cold
     - 0.27 mA of IDD at ff_cold
   * - Rd of 500 ohm in place of 1200 ohm
     - ``tools/lna_study.py --sweeps`` (sweep rd)
     - -10.00 dB at ff_cold
     - 0.11 dB of NF at ss_hot

The last two ran at ss_hot and ff_cold only, and neither reaches -10 dB at
ff_hot in any run here. S22 stays a stretch miss with the defaults' -9.2 dB
at ff_hot.

mirror_mismatch, M1's and M3's currents against their targets over the 20
mismatch samples at tt, misses with a worst sample of 16.3 % against 5 %
in ``signoff sim signoff/lna.toml op sp --corner tt --samples 20`` on the
defaults. Each mirror diode is two fingers at the RF devices' 0.13 um gate
length, 0.26 to 0.44 um2 of gate, and diodes of four times the area at
the same current density would take about 0.36 mA more from the budget.
The study made no attempt on it.
