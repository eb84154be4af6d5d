=============
Design review
=============

Open risks
==========

The LNA's schematic is built, sized by ``rfcells/sizing/lna.py`` and held
by ``signoff/lna.toml`` on the schematic ("The LNA"). It is not laid out yet.
These are the risks that it still carries,
from "shuttle-rf-cells architecture" (sections The LNA, Spiral loss and the
shielded spiral, and Sizing as code), from the findings below and from the
pending list ``signoff/pending``. NF is the row that decides the design, so
the risks that bear on it come first. Each names the open work that will
settle it.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Risk
     - What the documents show
     - Settled by
   * - NF at ss_hot and ff_hot
     - With the library's spiral model and the kit's RF device model in the
       schematic study, and Lg picked for its Q at 85 C (12 um, 5 turns),
       the best point reads 3.40 dB at ss_hot and 3.61 dB at ff_hot against
       the limit of 3.5 dB. Lg carries 34 to 38 % of the excess noise. A
       shielded Lg takes ff_hot to 2.92 dB before any retune. The library's
       shielded spiral of Lg's effective inductance, spiral_lg_shielded,
       reads Q 12.54 at ss_hot after extraction against 10.45 for the plain
       spiral_lg_plain. The re-sized block reads 3.40 dB at ss_hot and
       3.21 dB at ff_hot on the schematic with a plain Lg of 12 um and five
       turns ("LNA sizing study"). The study swept Lg's family but not the
       shield, because the sizing code has no shielded spiral yet.
     - The extracted first stage (issue 19) and row ``nf`` on the extracted
       block (``lna:spec:nf``).
   * - Gate capacitance on the extracted netlist
     - Every extraction writes pre_layout=0, and the kit's model cards then
       shorten the gate's overlap and charge length, so a first stage sized
       on the schematic loses its input match once extracted (E1). M1's Cgg
       falls from 143 to 93 fF, and the sizing takes 120 fF for six rows of
       4 with the wiring of rfnmos24_rows6 ("The library's primitives",
       section What the sizing reads). The sizing code sizes on the form
       that signoff simulates while the block has no layout, one instance a
       row with the schematic's pre_layout, where M1's Cgg is 148 fF.
     - The first stage's retune on its extracted netlist (issue 19, items 2
       and 3).
   * - Self-resonance of the spirals near 8 nH
     - No plain or shielded spiral near 8 nH meets both bars of the spiral
       rows ("The library's primitives", section Test spirals). The shield
       lifts Q at 85 C by 13 to 20 % and lowers the self-resonance to under
       5 GHz, and the first cut's Ld2 is 8.0 nH. The sizing code keeps every
       spiral's self-resonance above 4.4 GHz and took Ld2 at 11.35 nH for a
       650 ohm match.
     - The sizing code, which keeps every spiral's self-resonance above
       4.4 GHz, and the block's rows on its extracted netlist. The shield
       stays unstudied.
   * - The bias law over the paired corners
     - The lock pairs slow transistors with high-resistance passives and
       fast ones with low-resistance passives. Neither a resistor-referenced
       mirror nor a constant-gm reference on rppd then closes over the
       corners (R2, D1). The sizing study's bias table compares four laws at
       the four corners and six crossings, and only a blend of a constant-gm
       core and a threshold core holds both NF and IDD, IDD at ff_hot by
       0.09 mA. IDD misses 5 mA at ss or tt with fast passives and 1.26 V,
       a pairing that neither the corners nor the crossings hold.
     - Rows ``idd`` and ``nf`` on the extracted block (``lna:spec:idd``,
       ``lna:spec:nf``) and the crossings run at each corner review, with
       that pairing.
   * - Gate resistance of the RF model
     - rfmode=1 puts 40 ohm (rgo) in series with each instance's gate,
       whatever its fingers, a noisy resistor in series with the 50 ohm
       source. With pre_layout=0 at 1.8 mA, one instance of M1 reads rg
       41.3 ohm, 6 rows of 4 read 7.95 ohm and 8 rows of 3 read 6.28 ohm
       (bench ``rf_gate`` at tt, "The library's primitives", section Rows
       and gate resistance). In a copy of the first-cut study with Q = 10
       spirals and ideal bias, 6 rows of 4 with Lg and Ls retuned read NF
       2.44, 2.95 and 2.00 dB at tt, ss_hot and ff_cold against 2.91, 3.34
       and 2.46 dB for one instance, with S21 0.25 dB lower
       ("shuttle-rf-cells architecture", section Gate resistance and RF
       rows). Issue 24 reports that with the library's plain spiral model
       for Lg in such a copy the rows gained 0.42 to 0.63 dB (ss_hot 3.50
       to 3.08 dB, ff_hot 3.72 to 3.08 dB). The RF device now writes
       one instance a row, and its gate feed, which read 9.8 ohm in
       signoff's extraction of rfnmos24, now goes through Metal3 rails.
     - The sizing study's sweeps of M1's rows and finger width ("LNA sizing
       study", section Sweeps), which put M1 in 10 rows of three 5 um
       fingers, and the first stage's comparison of the kit's two netlist
       forms (issue 19). M2 is 4 rows of 65.
   * - Source wiring of the RF rows
     - The extracted row cells lose 3.7 % (rfnmos24_rows6) and 6.7 %
       (rfnmos24_rows8) of gm against their schematics at tt, where the
       one-row cells lose 0.7 to 1.2 %, because the upper rows' source
       current runs down Metal3 straps to the lowest row ("The library's
       primitives", section Gate capacitance). For M1 that is source
       resistance in series with Ls.
     - The first stage's layout, which feeds the source from both ends or
       wider metal, held by the extracted block's NF rows (issue 19 and the
       LNA's layout).
   * - One substrate node in the plain model
     - The plain model's two ports share one substrate node, which gives NF
       a little better than a node per port would (the fourth reading's
       lesser remarks below).
     - The sizing study, which reports NF both ways.
   * - Coupling between the spirals
     - Only the laid-out block has the spirals' mutual inductance, and a
       small coupling from Ld to Lg moves S11 by several dB (C3).
     - The LNA's benches on its extracted netlist with the coupling file
       added.
   * - Capacitance from a spiral to the wiring beside it
     - The extracted netlist leaves it out ("shuttle-rf-cells
       architecture", section Extraction of cells with spirals), so the
       datasheet must say so.
     - The datasheet (``open:view:datasheet``).
   * - Stability at 0.1 GHz
     - The DC blocks make both ports nearly lossless reflections at
       0.1 GHz, where mu read 1.00003 without a loss. RLOUT, 1.5 kohm of
       rppd from RFOUT to VSS, holds mu at 1.060 or more at the four
       corners ("LNA sizing study", section Stability below the band).
     - Row ``stability`` on the extracted block (``lna:spec:stability``).
   * - Extraction of transistors
     - pex now writes each drawn row of a cell with spirals back as one
       instance, and the first stage is extracted and signed off. The
       block's own extraction waits for its layout, and the first stage
       shows that M2's wiring at the midpoint, 470 fF to VSS and 368 fF to
       OUT, detunes LA ("The LNA's first stage", section Schematic against
       extraction). OUT's wiring detunes the tank, failing S21 and NF in
       the block.
     - The LNA's layout, with LA and the tank sized against M2's extracted
       wiring.
   * - Area
     - The spirals alone take most of the 0.6 mm2 of the area row, a stretch
       row, which the block will probably miss (R15).
     - The LNA's layout.

Findings of the design review
=============================

These tables follow each finding of "Design review of the architecture" into
the design. For every finding they give the case that fails, how serious it
is, what the design does about it and the test or run that shows the fix
works. The first reading's findings came from hand arithmetic and small nodal
solves with no simulation, so every number here is provisional until the run
in the last column confirms it. The fixes refer to sections of
"shuttle-rf-cells architecture".

We keep the tables with the code. A row names its covering test or run in the
commit that lands it, and until then the entry says "not built yet" and names
the part it belongs to.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
   * - R1
     - If La is sized to cancel a 0.2 pF midpoint (13 to 25 nH), the drain
       of M1 becomes a high-impedance node that swings about ten times the
       gate. Feedback through Cgd1 pulls Re(Zin) down to 3 to 13 ohm and S11
       to between -1.5 and -4 dB. Re(Zin) goes negative below about 1 GHz,
       and M1 leaves saturation near -27 dBm input.
     - serious
     - M2 is made wide enough to put about 1 pF on the midpoint, so La is 4
       to 5 nH. The sizing code solves Lg and Ls from the input admittance
       of the whole first stage. The sizing study runs La at half, one and
       two times its value and as a shunt branch. The specification carries
       a stability row (mu from 0.1 to 10 GHz).
     - The sizing code, which widens M2 to 4 rows of 65 fingers so that La
       is 4.90 nH and refines Lg and Ls on the first stage with its midpoint
       network and load, and rows ``s11_band``, ``stability`` and ``p1db``
       on the LNA's sp and p1db benches, held on the schematic at the four
       corners (S11 at most -14.0 dB, mu at least 1.060, P1dB -17.2 to
       -19.6 dBm). The sizing study's La table runs La at half, one and two
       times its value and as a shunt branch with the midpoint's swing and
       impedance ("LNA sizing study", section La). Twice the value loses
       the match, S11 -3.8 to -4.9 dB. The rows on the extracted block are
       not built yet.
   * - R2
     - With a resistor-referenced mirror and a divider-biased buffer, the two
       currents run at 1.23 and 1.30 times their tt value at ff_cold, and
       IDD reaches 4.9 to 5.4 mA. At ss_hot they fall to 0.81 and 0.85
       times, and S21 drops to about 10 dB.
     - serious
     - A constant-gm reference built from rppd biases M1 and M3 through
       mirrors. M1 is sized from its measured gm/Id, 2.8 mA for 28 mS. D1
       below makes the bias law a variable of the sizing study.
     - Rows ``idd``, ``s21``, ``idd_mismatch`` and ``s21_mismatch`` on the
       LNA's op and sp benches, held on the schematic at tt, ss_hot, ff_cold
       and ff_hot by ``signoff/lna.toml``. The first cut's constant-gm
       reference read IDD 6.61 mA at ff_hot (D1). The re-sized block's
       blend of a constant-gm and a threshold core keeps M1 between 0.91
       and 1.14 times its tt current over the four corners, S21 reads 14.95
       to 17.85 dB, IDD at most 4.91 mA, and the 20 mismatch samples at tt
       read S21 16.36 to 17.05 dB and IDD at most 4.68 mA ("LNA sizing
       study", section The bias law). The mirror hand check and the rows on
       ``mirror1to4`` hold the mirror that the fix is built from. The rows
       on the extracted block are not built yet.
   * - R3
     - The constant-gm reference can also rest at zero current, and an
       operating point may settle there and hide it.
     - serious
     - A start-up circuit, and a supply-ramp transient at every corner with
       its own specification row.
     - Row ``startup`` on the LNA's startup bench, held on the schematic at
       the four corners of ``signoff/lna.toml``. The block starts from both
       ramps at every corner, within 1.3e-5 % of its operating point. On
       the extracted block, not built yet.
   * - R4
     - Neither the corners nor the crossings held the IDD worst case (ff,
       85 C, 1.26 V, fast passives) or the slow, -40 C, 1.14 V case.
     - serious
     - Both are added to the crossings. D1 below makes the fast, hot case a
       fourth corner.
     - The crossings run, ``tools/lna_crossings.py``, whose document "The
       LNA at the crossings" gives every locked row at ss, -40 C and 1.14 V
       with slow passives and at ff, 85 C and 1.14 V with fast passives,
       among six crossings. ff_hot is the fourth corner of
       ``signoff/lna.toml``. Every row holds at every crossing on the
       re-sized block. A crossing that fails at a later run becomes a
       pending row with its figure.
   * - R5
     - Only about 0.7 of the buffer's drain signal current reaches the load
       through Ld2 and the output match, so a buffer biased at the bare peak
       current compresses early. At ss_hot it needs 1.15 mA and gets
       0.98 mA.
     - serious
     - The buffer is budgeted from its drain current. Its mirror sets at
       least 1.3 times the peak at ss_hot, and the output match transforms
       50 ohm to 600 to 700 ohm.
     - The sizing code, which biases M3 at 1.3 times the peak drain current
       that P1dB needs into a 650 ohm match (1.83 mA at -20 dBm and 16 dB
       of S21), and row ``p1db`` on the LNA's p1db bench, which reads -17.2
       to -19.6 dBm on the re-sized schematic at the four corners. The
       sizing study's sweeps of the buffer's margin and the match's
       resistance show P1dB against S21, and its budget table gives M3's
       share of IDD at every corner and crossing ("LNA sizing study",
       sections The buffer and the output match, and IDD by branch). The
       rows on the extracted block are not built yet.
   * - R6
     - ngspice runs the source resistor at the corner's temperature. At
       ss_hot a true 3.5 dB reads 3.0 dB, or a true 4.0 dB reads 3.48 dB.
       Both NF runs carry the same error, so their comparison can't show it,
       and the load's noise is counted as well.
     - serious
     - The source resistor is held at 290 K with ``dtemp``, or its noise is
       rescaled to 290 K, because instance ``temp=`` in ngspice 45 gives the
       wrong noise. The load resistor is noiseless.
     - The noise bench's test at 85 C against the hand figure
       (``tests/test_lna_bench.py``), and rows ``nf`` and ``nf_check`` on the
       LNA's noise bench, held on the schematic at the four corners. The two
       noise figures agree within 1e-6 dB, and NF reads 3.40 dB at ss_hot
       on the re-sized block. On the extracted block, not built yet.
   * - R7
     - The kit's LVS deck counts a spiral's turns as separate TopMetal2
       pieces and derives d from that count. A one-piece spiral of our own
       (4 turns, d 192 um) extracts as nr_r 1 with d 253 um and fails LVS.
     - serious
     - The spiral cell places the kit's inductor2 geometry. Three sizes go
       through signoff's LVS.
     - Signoff's lvs of spiral_1n4, spiral_4n and spiral_8n (2, 3 and 5
       turns), which the kit's deck extracts as inductor2 with the drawn w, s,
       d and nr_r.
   * - R8
     - The deck ignores TopVia2 inside the inductor marker, and outside it a
       single missing cut of a via array changes nothing. An open spiral, or
       La without its underpass via, passes LVS, and our extraction then
       puts a whole model back.
     - serious
     - The layout check joins each spiral's TopMetal2, TopVia2 and TopMetal1
       and asks for one path from LA to LB and nr_r pieces of TopMetal2. The
       La fault removes a whole via array at one level outside the marker,
       and a second fault removes an underpass via.
     - Fault ``spiral_via_removed``, caught by the continuity check in
       ``make layout-check``. Fault ``la_via_removed`` belongs to the LNA's
       layout and is not built yet.
   * - R9
     - Our extraction removes the spirals' metal, which Magic counts as
       wiring, so its netlist keeps only 30 to 45 % of Magic's capacitance
       and fails signoff's rule that it hold at least half.
     - serious
     - Each spiral's capacitance to the substrate is written as explicit
       capacitors at its two ports, half each, and the model's oxide branch
       is switched off there. C2 and D3 below move where these capacitors
       end.
     - tests/after_signoff/test_pex_totals.py, which reads our total from
       signoff's report and Magic's from signoff's extraction of the same
       cell, and signoff's pex of the three spiral test cells. The LNA's pex
       is not built yet.
   * - R10
     - A pending list that nobody edits keeps whole-check rows such as
       ``lna:spec``, so a row that was met once and is missed later shows as
       OPEN and not as FAIL.
     - serious
     - One pending row for each specification row, dropped in the commit
       that first meets it. Whole-check rows are narrowed to their failing
       items as soon as some pass.
     - Signoff's rule that a pending row under which nothing fails must be
       removed, which applies from this landing. We go through the pending
       list at each landing.
   * - R11
     - Mirroring a whole common-centroid row gives the same order back (ABBA
       stays ABBA, and AB over BA becomes BA over AB), so the planned fault
       could never fail anything.
     - serious
     - The planted tiler bug mirrors one half or one row, so ABBA becomes
       ABAB. The layout check compares the gate centroids of the two
       devices, taken from the drawn poly.
     - Fault ``cc_order_mirrored`` in signoff/primitives.toml. It repeats
       the first half of pair_cc's order where the builder mirrors it, and
       the layout check then finds the gate centroids 2.76 um apart. The
       check's cases at 480 and 485 nm in x and 420 and 425 nm in y, with
       the devices in both orders, are in tests/test_layout_check.py.
   * - R12
     - The spiral model had no temperature coefficient, so its resistance
       reads about 22 % low at 85 C.
     - moderate
     - Aluminium's coefficient from the kit's process specification.
     - The hand check of the model's R at 85 C in
       tests/test_spiral_model.py, and row ``spiral_q`` at ss_hot. The check
       also found that R at 2.44 GHz rises less than the DC coefficient says,
       because the skin deepens as the metal warms, and the model's tc1
       follows that.
   * - R13
     - Outside fill ratios of about 0.06 to 0.6 the current-sheet and
       modified Wheeler expressions differ by 6 to 13 %, so a 5 % comparison
       rejects good spirals.
     - moderate
     - The 5 % comparison applies only where both expressions hold (about
       0.1 to 0.6). A segment sum over the drawn geometry takes over outside
       that range, and the check fails plainly where neither applies.
     - The formula tests in tests/test_spiral_model.py at fill ratios 0.097,
       0.103, 0.597 and 0.602, and at 0.05 um either side of the PCell's
       least d.
   * - R14
     - The half-width fault tied to NF can't fail an item that is already
       pending. Cex dominates Ctot, so halving M1 moves Ctot only from 0.57
       to 0.51 pF.
     - moderate
     - The fault is tied to ``s21``, with a second entry on ``nf`` only if
       NF passes.
     - Fault ``input_half_width``, not built yet.
   * - R15
     - The spirals alone take 0.42 to 0.58 mm2, so the 0.6 mm2 area row
       will probably be missed.
     - moderate
     - No change. Area is a stretch row and stays measured and printed.
     - The LNA's area figure from its layout, not built yet.

Cases from a second reading of the plan
=======================================

A second reading of "shuttle-rf-cells architecture" against the LNA's
specification found five more cases. Nothing was simulated for them. We
worked each case's arithmetic again by hand from its stated inputs, and the
entries say where a number does not follow. None of the parts involved is
built yet, so each fix is a rule that the LNA's description and benches must
carry when they land. In the cases, e is the source EMF of the 50 ohm input.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
   * - C1
     - The crossings run only the LNA's shortest bench, op, whose one held
       limit is IDD at most 5 mA. At ss, -40 C and 1.14 V a reference stuck
       at zero current, or a starved M1, draws well under 5 mA and passes.
       S21, S11, NF, mu, P1dB and start-up are never measured at a crossing,
       nor with slow transistors and fast passives. The plan now gives the
       bias about 0.1 mA in the study, so a dead reference takes little off
       IDD, and a starved M1 beside a live 1.6 mA buffer draws about 1.7 mA.
       Both still pass.
     - serious
     - In the crossings run, each corner review runs the short form of every
       LNA bench, startup included, at every crossing, and holds every
       locked row that is not a stretch row there.
     - The crossings run, ``tools/lna_crossings.py`` and "The LNA at the
       crossings", which runs the short form of every bench, startup
       included, at the six crossings and holds every locked row that is not
       a stretch row there, the mismatch rows over signoff's 20 samples.
   * - C2
     - Our extraction switches each spiral's oxide branch off and puts plain
       capacitors from its ports to the substrate, so no current reaches the
       substrate resistance and its loss and noise vanish. For 6.5 nH
       (100 ohm at 2.44 GHz), 50 fF at the live port and 500 ohm of
       substrate, the lost conductance ``(wC)^2 R`` is 0.29 mS, about
       3.4 kohm or a Q of 34. With a series-loss Q of 13 the real Q is about
       9.4, yet ``spiral_q`` reads 13 and passes its limit of 10. Lg's
       missing loss also makes NF look better. The shunt conversion assumes
       wCR much below 1 where it is 0.38. An ngspice .ac of the two one-port
       networks at 2.44 GHz (``doc/review/c2_spiral_q.sp``) gives a Q of
       12.0 with the plain capacitor and 9.09 through the substrate
       resistance, so the conclusion stands.
     - serious
     - In the project's extraction and the spiral model, each explicit oxide
       capacitor ends on the model's internal substrate node, and the
       substrate R and C stay from that node to VSS. The capacitors stay
       explicit, as R9 needs. D3 below gives each spiral its own substrate
       net outside the model.
     - tests/test_pex.py holds the spirals' extracted lines to the full
       model's Q within 1e-6 and the whole extracted spiral_4n within 1 %,
       and row ``spiral_q`` runs on the extracted spiral_4n.
   * - C3
     - No netlist holds the magnetic coupling between the LNA's spirals (Lg,
       Ls, La, Ld, Ld2 and the output match, on about 0.6 mm2). The first
       stage puts 5e across Ld (61 ohm), so Ld carries 0.082e. A coupling k
       to Lg induces 78k times 0.082e, or 6.4k e, in the input loop, whose
       current is e/100, and so shifts Zin by 640k ohm. At k = 0.02 that is
       13 ohm and 0.13 in reflection, so an extracted S11 of -13 dB can be
       -9 dB on silicon. Coupling between the output spirals adds reverse
       transmission that mu never sees. The figures follow, with 78 ohm as
       w times the square root of Lg Ld, -9 dB as the worst phase and
       k = 0.02 as an assumed value.
     - serious
     - The project's extraction computes the mutual inductance of every
       spiral pair from the spiral model's segment sum over the drawn
       geometry and writes it into the extracted netlist. Every row is held
       on that netlist. D3 below moves the couplings from the netlist to the
       LNA's benches.
     - The LNA's benches on the extracted netlist with its couplings, not
       built yet.
   * - C4
     - The startup bench ramps the supply only in 10 us, or 0.12 V/us.
       Through 2 pF on the reference's PMOS gate line that drives about
       0.24 uA of displacement current, enough to kick the loop out of its
       zero-current state with no start-up circuit at all. A 10 ms soft
       start gives 0.24 nA, which leakage can absorb. The figure's sign is
       also open, so a reference that never starts reads about -100 % and
       meets the row's maximum of 5. The figures follow.
     - serious
     - The startup bench ramps the supply in 10 us and in 10 ms at every
       corner and reports the larger absolute error as ``idd_err_pct``.
     - Row ``startup`` on the LNA's startup bench with both ramps, held on
       the schematic at the four corners. The figure is an absolute error,
       and a test reads 100 % from a ramp that never starts
       (``tests/test_lna_bench.py``). On the extracted block, not built
       yet.
   * - C5
     - Both stages share one VDD without decoupling, and every bench treats
       it as ideal. At 13 dB gain the load sees 2.2e and M3's drain, at
       650 ohm, about 8e. Ld2 (4 nH, 61 ohm) then carries 0.13e, which puts
       about 2e on VDD through 1 nH of supply wiring and bond wire (15 ohm).
       Ld passes that to M3's gate, where the wanted signal is 5e. This
       40 % feedback can cost about 3 dB (S21 to 10 dB) or peak the response
       towards oscillation. The 2e holds VDD still behind the 1 nH, and
       solving the divider of the 1 nH and Ld2 gives about 1.6e, a 32 %
       feedback and 2.4 dB, which still takes S21 below its 12 dB limit.
       Ld's own current, 0.082e in anti-phase, lowers this further if Cd
       returns to ground, to about 0.76e and 1.2 dB, and S21 of about
       11.8 dB still misses the limit. The plan now returns Cd to VDD, as
       the fix asks. We have not worked the figure again for that return.
     - serious
     - The LNA's layout places a MIM decoupling array from VDD to VSS beside
       the loads, and the tank's Cd returns to VDD. The LNA's sp bench feeds
       the supply through 1 nH and 0.5 ohm for S21 and mu, and the datasheet
       gives that inductance as a condition of use.
     - Rows ``s21`` and ``stability`` on the LNA's sp bench, which feeds the
       supply through 1 nH and 0.5 ohm, held on the schematic at the four
       corners with the decoupling array CS (20 pF) and Cd returned to VDD.
       The sizing code sets the gain with the same feed. S21 reads 14.5 to
       16.8 dB, and mu is at least 1.00003, always at 0.1 GHz, a margin that
       the sizing study must widen. The layout's decoupling array and the
       rows on the extracted block are not built yet.

Cases from a third reading of the plan
======================================

After the second reading, the sections "The LNA" and "Extraction of cells with
spirals" of "shuttle-rf-cells architecture" were rewritten. The LNA's sizing
now starts from a schematic study with the kit's RF device model. The RF
devices get gate contacts at both ends of each finger, and a capacitive divider
sets the gain. A third reading of that plan, recorded in "Design review of the
architecture" (section Third reading), found four more cases. Its reviewer ran
two small ngspice decks and read signoff's help on extracted netlists. We ran
no simulation for this table. We worked each case's arithmetic again from its
stated inputs. The entries say where a number does not follow, and for D1 and
D2 a record of its own gives the working. The LNA's specification holds NF to
at most 3.5 dB and IDD to at most 5 mA. The LNA's schematic and the fourth
corner ff_hot now hold D1's rows, and the sizing study's bias table takes
up its fix. The extraction of cells with transistors and spirals and the
first stage's test cell now cover D2 and D4 for the first stage, and the
block's own rows on its extracted netlist wait for its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
   * - D1
     - The lock pairs slow transistors with high-resistance passives
       (ss_hot) and fast transistors with low-resistance ones (ff_cold). A
       constant-gm reference holds gm times R, so its current falls at
       ss_hot and rises at ff. In the schematic study a K = 4 reference on
       rppd gave M1 0.82 times its tt current at ss_hot and 1.19 times at
       ff_cold. The whole block drew 1.27 times its tt IDD at ff, 85 C and
       1.14 V and 1.44 times at ff, 85 C and 1.26 V, both with fast
       passives. On a 4.5 mA budget that is 5.7 to 6.5 mA at the fast, hot
       crossing, and NF at ss_hot rises to about 3.6 dB with the RF model.
       R2's fix therefore does not close the corners. The record "Case D1,
       the bias figures worked again" checks these figures. Two of them do
       not follow from the stated inputs, and the case stands.
     - serious
     - The bias law becomes a variable of the sizing study. It compares
       constant-gm on rppd, a reference whose current does not follow the
       rppd corner (a triode MOS resistor, or a blend of PTAT and CTAT
       currents) and a beta multiplier with a different resistor. Each is
       judged at the three corners and at the fast, hot crossing, with the
       spirals' resistance at 85 C. The LNA's signoff configuration adds
       that crossing as a fourth corner, ff_hot (ff, 1.26 V, 85 C, fast
       passives), so that CI holds IDD's worst case.
     - Rows ``idd`` and ``nf`` on the LNA's op and noise benches, held on
       the schematic at ff_hot and ss_hot by ``signoff/lna.toml``, which
       adds ff_hot as a fourth corner. With the first cut's constant-gm
       reference on rppd, M1 and M3 run 1.47 and 1.43 times their tt
       currents at ff_hot, so IDD read 6.61 mA there, and NF read 3.77 dB
       at ss_hot. The sizing study's bias table ("LNA sizing study", section
       The bias law) compares four laws at the four corners and six
       crossings. The blend of a constant-gm and a threshold core holds
       IDD at 4.91 mA at ff_hot and NF at 3.40 dB at ss_hot, and the block
       now takes it. On the extracted block, not built yet.
   * - D2
     - Per-finger RF devices with the kit's non-quasi-static model would
       make the extracted transients too slow to run. A 20 ns transient of
       the cascode took 0.9 s with multi-finger instances and 136 s with 264
       single fingers. The review scales this to about 30 minutes for a
       300 ns IIP3 run, past one run's time-out and the CI budget. The
       record "Case D2, the transient times worked again" checks the
       scaling, and the case stands.
     - serious
     - The project's extraction writes each transistor back as drawn, one
       instance per device with its finger count ng, and keeps Magic's
       capacitance and the routing's resistance outside the device. Outside
       CI, one extracted IIP3 point and one NF point are compared with a
       finger-by-finger netlist. One extracted transient is timed before the
       bench lengths are fixed.
     - ``rfcells/pex.py`` writes one instance per drawn row, and its
       ``--fingers`` form keeps Magic's fingers. "The LNA's first stage,
       extracted rows against fingers" gives NF and S11 of the extracted
       first stage in both forms with their run times, run outside CI. Its
       two-tone IIP3 point did not finish in either form, which is the
       timing D2 foresaw. The block's own transient timing waits for its
       layout.
   * - D3
     - signoff takes a project's own extracted netlist only if it holds nothing
       but kit devices, resistors and capacitors, and only if it matches the
       schematic at every terminal, each inductor2's included. C3's coupling
       lines break the first rule. C2's fix, which brings the model's substrate
       node out as a fourth pin, breaks the second. ``lna:pex`` would then fail
       on every run. Pending rows in its place would block every release,
       because a release run allows nothing open.
     - serious
     - inductor2 keeps its three pins p, m and sub. Each spiral gets its own
       substrate net, which its sub pin joins. Its oxide capacitance goes
       from its two ports to that net as explicit capacitors, and its
       substrate resistance and capacitance from that net to VSS as a plain
       resistor and capacitor. The model's own branches are switched off by
       a parameter. The coupling coefficients go to a coupling file of the
       cell, keyed by each spiral's port nets. The LNA's benches include
       signoff's netlist, find each inductor2 by its port nets and add the
       coupling lines, because signoff renumbers the instances.
     - Signoff's pex of the three spiral test cells, the extracted-Q test in
       tests/test_pex.py and the coupling file of a two-spiral case there.
       Signoff's pex of the LNA and its rows with the coupling lines added
       are not built yet.
   * - D4
     - signoff sets rfmode=1 and pre_layout=0 only in its own extraction. It
       simulates a project's netlist as written, and Magic writes plain
       devices, so the benches would run the default model on the extracted
       LNA. NF at ss_hot would read about 2.8 dB where the RF model gives
       3.3 dB, so a design that misses the NF limit by a few tenths of a dB
       would pass. Both figures follow from the schematic study at ss_hot,
       2.81 dB with the default model and 3.34 dB with the RF model after
       retuning.
     - moderate
     - The project's extraction writes rfmode=1 on each device whose
       schematic carries it (M1, M2 and M3) and pre_layout=0 on every MOS. A
       test of the extraction counts both.
     - ``tests/test_pex_devices.py`` counts rfmode and pre_layout on a case
       cell's extraction, and ``tests/test_first_stage.py`` holds every
       instance of the extracted first stage to its schematic with rfmode=1
       and pre_layout=0. Row ``stage_nf`` of ``signoff/lna_first_stage.toml``
       runs on the extracted first stage. Row ``nf`` on the extracted block
       waits for its layout.

Cases from a fourth reading of the plan
=======================================

The plan then gained a shielded spiral for Lg, after a schematic study with
the library's spiral model, and its RF devices were marked for the kit's LVS.
A fourth reading, recorded in "Design review of the architecture" (section
Fourth reading), found five more cases. Its reviewer ran copies of the study's
decks in ngspice and the kit's KLayout LVS deck on labelled test cells, and
ran E1 again on one device. The shielded spiral now covers E2 and E5 and the
RF devices cover E3 and E4. E1 is covered by the gate capacitance bench and
the first stage's retune on its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
   * - E1
     - Every extraction writes pre_layout=0, and the kit's model cards then
       leave out the gate's fringe capacitance, which they expect the
       extractor to add. M1's Cgg falls from 142 fF to 93 fF. The study's
       best point, sized at pre_layout=1, read S11 of -22.9 dB on the
       schematic. With pre_layout=0 it read -8.8 dB at tt and -7.1 dB at
       ff_cold and ff_hot, and 51 fF added from gate to source brought it
       back only to -13.6 dB. The plan had sized the block before any RF
       device was extracted.
     - serious
     - The RF device cells are drawn and extracted before the sizing. A
       bench measures their gate capacitance on the schematic and on the
       extracted netlist, and the sizing code takes the extracted value. The
       first stage is retuned once on its own extracted netlist.
     - Bench ``rf_device`` (``benches/rf_device.sp``) prints the gate
       capacitance of the four RF test cells on the schematic, with
       pre_layout=0 alone and extracted, and "The library's primitives",
       section The RF device, gives the figures and what the sizing code
       takes. ``tests/test_gate_capacitance.py`` holds the hand figure
       against an .ac of one kit device. The first stage's rows
       ``stage_s11`` and ``stage_nf`` hold its extracted netlist, and
       ``rfcells/sizing/retune.py`` retuned Lg, Ls and Cex once on it ("The
       LNA's first stage", section The retune).
   * - E2
     - No check sees a shield. LVS reads it as VSS metal, DRC passes with it
       or without it, and the extraction takes the spiral's model from the
       record. A shielded Lg that has lost its shield would keep the shielded
       model in the netlist, and NF would read 2.9 dB, about 0.7 dB better
       than the block without the shield.
     - serious
     - The layout check holds each spiral's shield against its record. The
       shield must lie exactly where the record says, cover the turns, be
       tied and hold no loop. The extraction refuses a spiral whose shield
       disagrees with its record, and a fault that removes a shield must
       fail the layout check.
     - The layout check's spiral shield item, which every spiral gets, with
       its cases in ``tests/test_layout_check.py`` and faults
       ``shield_removed`` and ``shield_loop_closed`` in
       ``signoff/primitives.toml``. The extraction's refusal of a shield that
       disagrees with its record, with its cases in ``tests/test_pex.py``.
   * - E3
     - The kit's deck marks every gate inside an rfnmos ring as an RF
       device, dummies included, and compares rfmode, so KLayout's comparer
       rejects 1 against 0. A netlister that writes rfmode=1 only on M1, M2
       and M3 fails LVS on every dummy inside their rings.
     - serious
     - The netlister and the extraction write rfmode=1 on every device that
       an RF ring holds. An RF test cell with dummies goes through signoff,
       and a fault removes its label.
     - The RF device ``rf_mosfet`` writes rfmode=1 on each row's device and
       every dummy, which ``tests/test_rf_mosfet.py`` holds in the records
       and netlists. rfnmos3, rfnmos6, rfnmos24, rfnmos24_rows6,
       rfnmos24_rows8 and rfnmos200 pass signoff's drc, lvs and pex in
       ``signoff/primitives.toml``. signoff's LVS does
       not hold rfmode (pending row ``open:tool:lvs_rfmode``), so the layout
       check's RF rings item holds the label against the record, and fault
       ``rf_label_removed`` must fail it.
   * - E4
     - A closed ptap ring round an RF ring merges with it, and every nmos
       inside becomes an RF device. In the reviewer's LVS run 20 of 20
       devices came out with rfmode=1 where 10 were labelled. A ring round
       the whole tile would make the mirrors and the start-up devices RF
       devices and fail LVS.
     - serious
     - No closed ptap ring in the block encloses more than one device's
       ring. The layout check refuses one, and the datasheet tells the
       tile's user not to enclose the block in one.
     - The layout check's RF rings item, with its cases in
       ``tests/test_rf_ring.py``. A closed ptap ring round an RF row and a
       plain row fails and the same ring opened passes, on sketched rows and
       on the built rfnmos6 and nmos8. Not built yet: the datasheet's line
       for the tile's user (``open:view:datasheet``).
   * - E5
     - The model held the shield's resistance and the extraction did not. A
       shield with one tie, drawn as planned, measured 8.5 ohm, 8.0 ohm of it
       in the tied spine. The extracted Q of 12.2 then stands against the
       model's 11.1 or so, 10 % apart, and NF reads 0.09 dB better than the
       model gives.
     - serious
     - The shield's resistance is worked out from its drawn path of strips,
       spines and tie, and the tie and spines are drawn wide. The model and
       the extraction write the same resistor to a node of the spiral's own.
     - The model and the extraction write the same shield resistor, which
       ``tests/test_pex.py`` holds, and the extracted Q of both shielded
       cells equals the full model's within 1 % in the same file.
       ``tests/test_spiral_model.py`` holds the resistance within 3 % of a
       hand sum along the drawn spine of spiral_8n_shielded, tight enough
       that the tie's one square, about 5 % of the whole, may not be lost. We draw the
       spines as staircases of 7 um squares, where the shield's resistance
       (2.24 ohm on spiral_8n_shielded) and the spines' eddy loss together
       cost least.

The fourth reading's lesser remarks went into the plan as well. The shield
lowers Lg's self-resonance from 5.3 to 4.2 GHz at the same size and lifts its
effective inductance, so plain and shielded spirals are compared at equal
effective inductance after a retune, which "The library's primitives"
(section Plain and shielded) does. TopMetal2 lies 9.73 um above the top of
Metal1 in the ITF, so the model's oxide capacitance to the shield rises about
13 % and not 6 %. The layout check's loop test takes the strips, spines, ties
and ring together.

One more remark was recorded and not acted on. The plain model's one
substrate node, shared by both ports, gives 0.30 dB less NF than a node per
port would. The symmetric spiral's interleaved turns share the substrate
beneath them, so the model keeps one node, and the sizing study reports NF
both ways.

Cases from a fifth reading of the plan
======================================

The kit's RF card gives every instance a fixed gate offset of 40 ohm (rgo),
whatever its fingers, so the plan gained the section "Gate resistance and RF
rows" of "shuttle-rf-cells architecture", in which an RF device of k rows is
k instances. A fifth reading, recorded in "Design review of the architecture"
(section Fifth reading), found five more cases. Its reviewer ran single-device
decks, copies of the study and one netgen match with the kit's setup. The RF
device's rows, the layout check and the gate resistance bench now cover F1,
F4 and F5. F2 and F3 fall to the sizing code and the first stage's form
comparison, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
   * - F1
     - The kit's netgen setup adds the widths of parallel devices and drops
       ng, rfmode and pre_layout, so 24 single fingers in one Activ match 6
       rows of 4. A layout drawn as one row passes LVS while the netlist
       keeps the rows, and NF reads 0.39 to 0.47 dB better than the drawing
       gives.
     - serious
     - The layout check counts each RF device's Activ rows with gates
       contacted on both sides against the record's devices, one a row. A
       fault joins two rows on one Activ.
     - The layout check's RF rows item (``rfcells/checks/rf_rows.py``) with
       its cases in ``tests/test_rf_rows.py``, and fault ``rf_rows_joined``
       in ``signoff/primitives.toml``, which one signoff run of that fault
       alone caught. Not built yet: the extraction's refusal of rows that
       disagree with the record (issue 19).
   * - F2
     - Lg and Ls tuned on signoff's one-finger form (Cgg 130 fF) and run on
       the rows (95 fF) read S11 -13.5 dB at tt and -9.9 dB at ff_cold.
     - serious
     - The sizing code reads gate capacitance and resistance from the form
       that the block's extraction writes, one instance a row with
       pre_layout=0.
     - Bench ``rf_gate`` prints Cgg and the gate resistance of each form at
       tt, ss_hot and ff_cold ("The library's primitives", section Rows and
       gate resistance). The sizing code's device runs take one instance a
       row, but with the schematic's pre_layout, because that is the form
       signoff holds the block to until it is laid out. The retune with
       pre_layout=0 and the rows' wiring, and the block's S11 rows on its
       extracted netlist, are not built yet (issue 19).
   * - F3
     - The plan quoted 13 ohm for signoff's one-finger form and asked that
       the rows never read less. The model gives 2.95 ohm for 24 single
       fingers and 7.95 ohm for 6 rows of 4, so a test to that floor fails
       a correct design.
     - moderate
     - The floor is gone. The first stage's comparison retunes each form
       and reports their difference as one of the kit's two netlist forms.
     - "The library's primitives", section Rows and gate resistance, gives
       what makes signoff's extracted rfnmos24 read 13.1 ohm. Not built
       yet: the first stage's form comparison (issue 19).
   * - F4
     - The card adds 40 nm of charge length to an RF device with ng under 3
       (dlq), so Cgg jumps from 95 to 130 fF at 12 rows of 2 and S21 falls
       0.6 dB against 8 rows of 3.
     - moderate
     - Every row holds at least 3 fingers.
     - ``rf_mosfet`` refuses a row under 3 fingers with the reason, which
       ``tests/test_rf_mosfet.py`` holds with 2 fingers a row refused and 3
       accepted. rfnmos24_rows8 (8 rows of 3) passes signoff's drc, lvs and
       pex. The study's sweep of M1's rows ("LNA sizing study", section
       M1's width at fixed current) keeps three fingers a row.
   * - F5
     - The plan refused any closed ptap ring round more than one device,
       while an RF device of k rows is k devices in one ring.
     - moderate
     - The rule reads per library instance. An RF device's rows and dummies
       are one instance, and no ring holds two.
     - The layout check's RF rings item, with cases in
       ``tests/test_rf_ring.py``. One RF device of 6 rows in one ring
       passes, and two instances of the description in one ring fail.
