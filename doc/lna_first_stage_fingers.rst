=====================================================
The LNA's first stage, extracted rows against fingers
=====================================================

The first stage of the LNA is laid out as its own test cell,
``designs/lna_first_stage.toml`` at commit 3d9b7ad: LG, LS and LA round M1,
ten RF rows of three 5 um fingers, and the cascode M2, four rows of 65, into
the rppd load RL, with CIN, CEX, RB1 and CB1. ``rfcells/pex.py`` extracts it
in two forms. The row form, which ``make build`` writes to
``build/extracted/lna_first_stage.spice`` and signoff simulates, writes each
drawn row back as one instance with its ng. The finger form, which
``python -m rfcells.pex --fingers designs/lna_first_stage.toml`` writes to
``build/extracted/lna_first_stage.fingers.spice``, keeps Magic's transistor
for every finger. Both carry the same 8539 resistors and 1637 capacitors of
Magic's wiring, the same three spirals and the same coupling file.

.. list-table::
   :header-rows: 1

   * - Form
     - MOS instances
     - M1
     - M2
   * - rows
     - 42
     - 10 rows of ng=3 and 20 dummies
     - 4 rows of ng=65 and 8 dummies
   * - fingers
     - 318
     - 30 fingers and 20 dummies
     - 260 fingers and 8 dummies

The kit's RF card treats the two forms differently. It adds a fixed gate
offset of 40 ohm to every instance whatever its fingers, so M1 carries
4 ohm of offset as ten rows and 1.3 ohm as thirty fingers. It also adds
40 nm of charge length to an instance with ng under 3, which every single
finger is, so the finger form has more gate capacitance and a detuned match.

How the figures were made
=========================

signoff holds an extracted netlist to the schematic, and the finger form has
one transistor a finger, so ``signoff sim`` runs only the row form.
``tools/first_stage_forms.py`` runs a bench of
``benches/lna_first_stage_bench.py`` on either form with the environment that
signoff gives a command bench. Its header holds the corner's models,
temperature and supply and the spiral library, as the sizing code's
``Runner.header`` writes them. Every figure below names the command that made
it, each run from the project's root with the project's venv. With this
header the row form reads the same NF at ss_hot, 3.940743 dB, as
``signoff sim signoff/lna_first_stage.toml noise --corner ss_hot``.

The IIP3 bench is ``iip3`` of ``benches/lna_first_stage_bench.py`` with the
deck ``benches/lna_first_stage_iip3.sp``. Two tones of -35 dBm available
power each, at 2.43 and 2.45 GHz, drive RFIN from 50 ohm, and OUT is loaded
by RL alone. The transient runs with a 2 ps step, Gear integration of order 2,
reltol 1e-4 and chgtol 1e-13, as the block's IIP3 deck does. Each tone and its
IM3 product are read by a single-bin DFT over 100 ns, one whole period of
10 MHz, and each side's intercept is the level plus half the difference of the
tone and its product in dBm. The worse side is the figure. The long form runs
300 ns and reads the last 100 ns. ``--short`` runs 130 ns and reads from 30 ns,
the block's short settling. The bench is not in ``signoff/lna_first_stage.toml``.

Results
=======

All runs are at one thread each, two of ours at a time, while other runs of
the project shared the machine's 8 cores (load average up to 11), so the run
times are wall-clock times under load.

The command for each figure is ``python tools/first_stage_forms.py BENCH
--form FORM --corner CORNER``, with the bench, form and corner of its row.
NF is at 2.44 GHz, S11 the worst over 2400 to 2483.5 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - NF (dB)
     - noise run (s)
     - S11 max (dB)
     - gain (dB)
     - sp run (s)
     - IIP3 (dBm)
   * - tt
     - rows
     - 3.134
     - 6.0
     - -13.68
     - 7.65
     - 8.1
     - none, stopped after 92 min
   * - tt
     - fingers
     - 2.947
     - 44.3
     - -11.66
     - 7.89
     - 44.6
     - none, not started
   * - ss_hot
     - rows
     - 3.941
     - 4.8
     - -12.62
     - 6.79
     - 6.5
     - not run
   * - ss_hot
     - fingers
     - 3.701
     - 36.7
     - -10.95
     - 6.96
     - 39.0
     - not run

No IIP3 point was read on either form. The long form on the row form at tt
ran 92 minutes without ending and was stopped, and the short form on the row
form was stopped after 42 minutes. On the finger form, 20 ns of the same
deck had not ended after 15 minutes, and neither the long nor the short form
was started. How much of those times went into the operating point, which
the next paragraph describes, and how much into the time steps, we did not
measure.

Both forms hold a node that only capacitors join (``a_134574_120796#`` in the
row form, beside OUT, X and VDD, and ``a_75822_71488#`` in the finger form,
beside IN1 and VB). The DC operating point is singular there, gmin and
source stepping fail, and ngspice falls back to a transient operating point.
The noise and sp benches come through it in seconds. With the IIP3 deck's
options it is far slower: 1 ns of the row form had not ended after
10 minutes. The same 1 ns with ``rshunt=1e12`` added to the deck's options
found the operating point at once and took 11 s, 1210 accepted time points
at a mean step of 0.8 ps. That probe, a one-off outside the committed
bench, puts 300 ns of the row form near 50 minutes on one core even with
the operating point solved.

Neither form was retuned. The finger form's S11 is 2.0 dB worse at tt and
1.7 dB worse at ss_hot, and its NF is 0.19 dB and 0.24 dB lower. The two card
terms above would do that, less gate offset lowering the noise and more gate
capacitance pulling the match, but no run here separated them. The comparison
with each form retuned is still to be run.

What the budget implies
=======================

CI must end within 60 minutes on this machine, and the block's short-form
iip3 bench already takes 310 s at tt on the schematic. The extracted first
stage alone, with Magic's 8539 resistors, stepped its first nanosecond in
about 10 s on the row form once its operating point was found. At that rate
its short form of 130 ns would take over 20 minutes a corner and the long
form about 50 minutes. The whole block extracted holds more wiring than the stage, so
its p1db, iip3 and midpoint benches at three or four corners can't run on the
extraction inside CI as they stand. The finger form is slower again and
stays a comparison outside CI.

We see three ways to bring the transients back inside the budget, none of
them tried here beyond the probe above. The floating node can be tied or
the benches given ``rshunt``, so that the operating point is solved
directly. The transients can run on the capacitance-only extraction
(``python -m rfcells.pex --capacitance-only``), which keeps Magic's
capacitance and drops the resistor network. And the transient benches can
keep the schematic in CI and run on the extraction only outside it, with
the small-signal rows held on the extraction.

One point on the committed layout
=================================

After pex began folding the nodes that only capacitors reach, the row form
of the committed layout (commit a327f3e, the retuned sizes) ran the 300 ns
two-tone bench at tt once, ``python tools/first_stage_forms.py iip3 --form
rows --corner tt``. It read IIP3 -9.42 dBm on the lower side and -9.33 dBm on
the upper, at the one level of -35 dBm, and took 51.9 minutes on one core
with the crossings run and CI beside it. That bears the estimate above out.
The finger form was not run there.
