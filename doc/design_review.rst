Design review
=============

This table carries each finding of the design review of the filter plan,
with the failing case that the reviewers showed, its severity, the fix or
the reason for none, and what covers it in this project. Where the cover is
a bench or a part that is not built yet, the row names that part, and the
open item stays on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With M2's drain and M1's load on ``vdd``, ripple reaches ``n3``
       through Cgd2 and the gyrator multiplies it into the tank. The test
       circuit gave -2 to -11 dB of supply rejection at fc.
     - fatal
     - M2's drain and M1's load run from a local rail ``vddf`` behind a
       series rppd and a damped MOS decap with an RC of at least 2.7 ns.
       The gyrator cell already brings ``vddf`` out as its own port.
     - Today, LVS of the gyrator in ``signoff run signoff/bpf.toml`` holds
       ``vddf`` apart from every other net, and ``nodal.py`` gives the
       transfer from ``vdd`` to ``out`` at fc with the rail, within 0.04 dB
       of ngspice at three grid points (``tests/test_nodal.py``). The
       sizer's row ``psrr_fc`` takes the regulator's rejection times that
       transfer and holds at 31.7 dB or more in the committed design
       (``doc/sizer.rst``). The psrr bench (``benches/psrr.sp``) runs spec
       ``psrr_fc`` at schematic level, where 47 of 48 Ca codes read 8.9 to
       18.1 dB against 20 dB. The row stays open on ``signoff/pending``.
   * - R2
     - With a fixed Rf, g left its window over temperature (-0.013 at 0 C,
       +0.059 at 85 C) and moved 0.10 across the code span.
     - fatal
     - Rf and Rx become switched rppd ladders with a trim table chosen at
       27 C and held over temperature. The drift of g stays within 0.050,
       or temperature is compensated inside the block.
     - The sizer's rows of g at 0, 27 and 85 C for every code
       (``tests/test_sizer.py``), its check in ngspice
       (``design/bpf.check.csv``), and spec ``q_loaded`` and ``gain``
       through the ac bench, which is not built. Rf is now fixed with an
       rsil share, the Q is trimmed by M1's current and the rail is
       regulated. The committed design holds the window in 208 of 216 rows
       of its check, with a drift of at most 0.0103 in ngspice, and the row
       stays open in ``armgyrator:sizer``.
   * - R3
     - 2.3 GHz lies inside a code's -3 dB band only while Q stays below
       about 15, because a binary bank's top steps are 9 to 11%.
     - serious
     - In-band coverage is a sizer constraint, the trim search has a Q
       ceiling, and the bank weights may be non-binary.
     - Spec ``inband_1g9`` and ``inband_2g3`` through the ac bench
       (``benches/ac.sp``), whose Rx search holds each Ca code under a Q
       ceiling set by its neighbours' centre frequencies, and the sizer's
       rows of the same names in its model. At schematic level 1.9 GHz lies
       29 to 74 MHz inside a band at every corner. 2.3 GHz misses by 92 and
       96 MHz at ss, where the band ends at 2.10 GHz, and that row stays
       open on ``signoff/pending``.
   * - R4
     - A constant-gm bias holds gm, so ff_85c draws 1.27 to 1.45 times the
       tt current.
     - serious
     - The tt 27 C budget is 3.0 mA and the sizer evaluates idd at all six
       corners.
     - Spec ``idd`` through the op bench, and the sizer's test. Neither is
       built.
   * - R5
     - The bank's targets were paired with the easy corners. The binding
       cases need a ratio of 2.7, or 3.3 with fixed capacitance.
     - serious
     - The sizer computes coverage at ff and ss along the trim table, with
       switch off-capacitance as fixed capacitance and switch loss in the
       g budget.
     - Spec ``fc_lowest`` at ff and ``fc_highest`` at ss, through the ac
       bench and the Ca bank, which are not built.
   * - R6
     - A power-up Rx code more than four times the chosen one puts poles in
       the right half-plane.
     - serious
     - The power-up state is the most damped one, and the sizer aims for g
       between +0.005 and +0.029.
     - Spec ``rhp_poles`` through the pz bench at the chosen and power-up
       codes. The row stays open, because the servo's loop is unstable
       (R7). ngspice's ``.pz`` cannot serve the whole block, so for the
       tank the kick bench stands in. It kicks every Ca code with the
       chosen codes and with the power-up codes and ``in`` open, where the
       ringing decays to 2e-4 of itself or less over 30 ns at every corner
       (``doc/bpf.rst``).
   * - R7
     - The servo and the Cc path form a second loop with a damping of 0.06
       when both corners sit near 100 kHz.
     - serious
     - The servo obeys wu tau_max <= 1/(K(1+K)) at ss_0c, and the startup
       bench reads idd after the servo has settled.
     - The loops bench (``benches/loops.sp``) breaks the servo's loop at
       ``n3`` and measures -8.3 to +7.2 degrees of margin at the six
       corners against our own row ``servo_pm`` of 45, so the case occurs
       in the block. The loop crosses unity at 21 to 46 kHz, ten times the
       servo's own unity gain, and the sizer's rule does not bound it. The
       startup bench reads idd after 3 ms and sees the servo's error
       oscillate by 105 mV at ff_0c for as long as the transient runs.
       Both rows stay open on ``signoff/pending``.
   * - R8
     - Shorting Rf moves the codes to 4 to 5 GHz with Q near 1, so the
       band-edge measures fail and the fault run would crash rather than
       fail a row.
     - serious
     - The ac bench sweeps 0.5 to 10 GHz, lists its band-edge measures in
       ``may_fail`` and prints a failing ``q_loaded`` when no band exists.
     - The ac bench, as in the fix, whose search always returns its best
       code. Fault ``rf_short_q`` shorts Rf in the gyrator's netlist, and
       ``signoff run signoff/bpf.toml --only faults`` shows it caught by the
       row ``q_loaded``. The LVS half, fault ``rf_short_lvs``, is caught in
       the same run.
   * - R9
     - Eleven benches at six corners with mismatch and faults come to about
       320 core-minutes, against 120 on a 2-core machine.
     - serious
     - CI has a budget of 90 core-minutes and each landing records
       core-minutes per bench. The trim search bisects.
     - The CI time in every closing note.
   * - R10
     - The noise-figure stretch row read 24 dB in a test circuit.
     - minor
     - None. It stays a stretch row, measured, printed and listed unmet.
     - Spec ``nf`` (stretch) through the noise bench, not built.
   * - R11
     - The decap and the 2 nH bond-wire loop resonate near 500 MHz, and
       moving that resonance out of band is not possible.
     - minor
     - The resonance is damped with about 6 Ohm in series with the decap.
     - Spec ``psrr_lf`` and ``aggressor`` through the psrr and aggressor
       benches. The block has no decap on ``vdd``, and the aggressor's
       bond wires of 1 nH each bounce by 33 to 49 mV. ``psrr_lf`` reads
       18.4 to 18.7 dB near 3 MHz, and ``aggressor`` 19.65 dB at ff_0c on
       Ca code 0, both open on ``signoff/pending``.

Second review
-------------

A second review of the plan raised three cases by reading. Each was held
against the plan as it stands. Case S1 was shown with a behavioural
simulation. S2 and S3 concern parts that are not built, so they were
checked by reading and hand calculation only, and their rules go with those
parts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - g may drift to -0.021 within the allowed 0.050. Driven from 50 Ohm,
       Rx damps the tank, but with ``in`` open (LNA off) the net loss is
       negative and the filter oscillates near 2 GHz. The study deck
       ``doc/studies/open_input.sp`` puts the poles of such a tank at
       -2.47e8 1/s from 50 Ohm and at +1.32e8 1/s with ``in`` open.
     - serious
     - The pz and kick benches run with ``in`` open as well as from
       50 Ohm. The sizer holds g at or above +0.005 at 0, 27 and 85 C with
       the trim held, which leaves 0.024 for drift.
     - The pz and kick benches run every Ca code with ``in`` open as well
       as from 50 Ohm. The kick's worst ratio with ``in`` open is 0.172 at
       ss_85c against 0.5. The pz bench cannot run on the whole block
       (R6), and the sizer's part stays open in ``armgyrator:sizer``.
   * - S2
     - A deck that searches trim codes at its own supply tests a part
       retrimmed at 1.08 V. A real part is trimmed once at 1.2 V, and a 5%
       change in the cancellation moves g by 0.05.
     - serious
     - Every deck searches the codes at 1.2 V and 27 C, then applies the
       corner's supply and temperature with the codes held. Crossings at
       1.32 V are added for Q, gain and poles.
     - The benches and the crossings, not built. The rule stands in the
       pending rows ``bpf:spec:q_loaded`` and ``armgyrator:crossings``.
   * - S3
     - A 1 us ramp pushes about 1.2 uA through each picofarad between
       ``vdd`` and the bias nodes, enough to start a constant-gm cell whose
       start-up circuit is too weak. A 10 ms ramp gives 0.12 nA.
     - serious
     - The startup bench also ramps in 10 ms at every corner and prints the
       ``idd_ratio`` furthest from 1.
     - The startup bench (``benches/startup.sp``) ramps in 1 us and in
       10 ms at every corner, and idd_ratio lies between 0.9998 and 1.0000.
       The fault ``startup_weak`` lifts the start-up node only on a fast
       edge and is not caught, because in ngspice the cells start from
       leakage on the slow ramp even without a start-up. It stays open on
       ``signoff/pending``.

Later findings
--------------

The study of the gyrator's starting sizes added R12. This project shows
part of it today, because ``doc/gyrator.rst`` reports the same shortfall
from ``doc/studies/run gyrator_start.sp`` and leaves the sizes to the
sizer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - At ss and 0 C the starting sizes (W1 of 80 um and W2 of 160 um at
       0.9 mA and 1.7 mA) put ``n3`` at 1.21 V, above the 1.15 V that the
       servo can reach.
     - serious
     - The sizer checks the stack at every corner and crossing, and M1 and
       M2 move towards weak inversion. At four times the starting widths
       the stack is 0.98 V at ss and 0 C.
     - Partly shown. The study deck puts ``n3`` at 1.215 V at ss, 0 C with
       wcs passives. The headroom test comes with the sizer, which is not
       built and stays open in the pending row ``armgyrator:sizer``.

Review of the changed plan
--------------------------

A further reading of the changed plan looked for failures at limits, at
errors and at mode changes, and found R13 to R19. Its cases rest on short
ngspice decks on the kit's models, and those decks are not part of this
repository. Every one of these findings concerns a part or a bench that is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - A deck at 85 C and 1.08 V sets ``option temp=27`` and 1.2 V for its
       trim search, then changes a code with ``alterparam`` and ``reset``.
       The next analysis runs at 85 C and 1.08 V, so every code after the
       first is searched at the corner, and signoff accepts the two
       temperatures without a word.
     - serious
     - The search changes codes with ``alter`` on the code sources and
       never resets, or it sets 27 C and 1.2 V again after each reset.
       Each search prints the temperature and supply it ran at, and a row
       of our own holds them.
     - The ac bench changes codes with ``alter`` only and records the
       temperature and supply of every search sweep. Our rows
       ``trim_temp`` and ``trim_vdd`` hold them at 27 C and 1.2 V, and both
       hold at all six corners at schematic level. The fault ``trim_reset``
       plants a reset in a copy of the deck, and ``signoff run --only
       faults`` shows it caught by ``trim_temp``, which then reads 0 C and
       85 C.
   * - R14
     - The window of 0.024 leaves no room for the ladder steps. An Rf step
       worth 0.004 in g, a trim landing 0.002 high and a drift of +0.024
       take g to 0.031 at tt_85c, where no Rx code gives both Q of 10 and
       3 dB of gain. A trim landing 0.002 low leaves g at 0.003 at 0 C.
     - serious
     - The sizer splits the window. Drift over temperature and supply gets
       at most 0.012, one Rf step at most 0.004 and one Rx step at most 3%,
       and the rest is margin. The search aims g at 27 C where the
       predicted dg/dT centres it.
     - The sizer's rows of the split, with the Q step in place of the Rf
       step (``tests/test_sizer.py`` holds each just inside and just past
       its limit), run on the committed design by ``make size`` and again in
       CI by ``make check-size``. The design holds the drift (0.0107) and the
       Q step (0.0018) and misses the Rx step (8.4%), which stands in the
       pending row ``armgyrator:sizer``.
   * - R15
     - A magnitude response cannot tell a damped tank from an oscillating
       one. At x = 0.07, g = +0.03 and g = -0.17 give the same peak of
       0.700 and the same bandwidth, yet ``.pz`` places a pole of the
       second at +6.28e8 1/s. At x = 0.08, g = -0.18 reads Q 10 and
       -1.9 dB and passes the ac rows, so a bisection on Q can settle there.
     - serious
     - The search bisects the Rf code on signed g, taken from Re(Y) at
       ``out`` with ``in`` open. It then picks the Rx code for Q and gain,
       and rejects a code whose phase at the peak is near 180 degrees.
     - The ac bench's search bisects the Q code on signed g from Re(Y) at
       ``out`` with ``in`` at 1 Gohm, then picks the Rx code and rejects a
       peak whose unwrapped phase lies beyond 90 degrees.
       ``tests/test_ac_bench.py`` runs the bench on ideal tanks at
       g = +0.03 and g = -0.17 with x = 0.07. Both read one peak of
       -3.10 dB, the search accepts the first and rejects the second, and
       the second's loaded Q prints as 0 and fails its row.
       ``tests/test_measure.py`` shows the same two tanks in the project's
       measure.
       The sizer's check picks its Q codes on that signed g with ``in``
       at 1 Gohm (``armgyrator/check.py``, ``tests/test_check.py``).
   * - R16
     - Ladder switches at mid-rail lose their drive. An NMOS of 10 um by
       0.13 um at 0.6 V rose from 1.02 kohm at 27 C and 1.2 V to 18.8 kohm
       at ss, 0 C and 1.08 V. On an MSB segment worth 10% of Rf this raises
       Rf by 5.6% and lowers g by about 0.056 to -0.04, and the tank
       oscillates with ``in`` open.
     - serious, fatal at 1.08 V
     - Both ladders sit at ground potential behind coupling capacitors and
       are tied to ``vss`` through rhigh, so each NMOS switch sees the full
       code level and moves by only 14% at ss, 0 C and 1.08 V. The model
       and the drift budget carry the switch on-resistance over temperature
       and supply, and the ladders use long rppd segments.
     - The switch model (``tests/test_switches.py``), which puts Ron at
       ss, 0 C and 1.08 V 18% above tt, 27 C and 1.2 V against a separate
       ``.op`` within 0.1%. The Rf ladder has left the design. The sizer's
       check (``design/bpf.check.csv``) simulates the Rx ladder at ground
       potential with its switches at every corner from 1.08 V to 1.32 V.
       The ladder as a cell and the crossings are not built. They stay open
       in the pending rows ``armgyrator:sizer`` and
       ``armgyrator:crossings``.
   * - R17
     - With ``in`` left floating, ngspice finds a singular matrix at
       ``in``, gmin and source stepping fail, and the transient operating
       point leaves a node of 1 Mohm and 10 pF at 0.519 V instead of
       0.600 V. ``.pz`` also reports a pole at exactly zero, which a count
       of Re >= 0 takes as unstable.
     - serious
     - An open input is 1 Gohm from ``in`` to ``vss``. The pz bench counts
       only poles with Re > 0 and prints idd and the servo's error in the
       same run.
     - Every bench ties an open ``in`` to ``vss`` through 1 Gohm. The pz
       bench counts only poles with a real part above zero and prints idd
       and the servo's error of each case (``tests/test_pz_bench.py``
       counts ideal tanks just either side of zero loss).
   * - R18
     - With ``in`` open and g = +0.005 at 1.9 GHz the ringing decays with a
       time constant of 33.5 ns, so kick windows 6 ns apart read a ratio of
       0.84 on a stable tank.
     - minor
     - For the open-input case the kick windows lie at least 30 ns apart.
     - The kick bench's windows lie 30 ns apart with ``in`` open.
       ``tests/test_kick_bench.py`` holds its ratio to exp(-dt / 2RC) on
       ideal tanks at 0.30 and 0.55.
   * - R19
     - An rhigh section for temperature compensation changes its share of
       Rf by -17% to +14% across the resistor corners.
     - minor
     - rsil is the preferred section, with a spread of about 4.5%.
     - The sizer puts the temperature section of Rf in rsil only
       (``armgyrator/sizer.py``, ``rf_segments``), 30% of Rf in the
       committed design. The sizer stays open in the pending row
       ``armgyrator:sizer``.

Review of the regulated rail and the Q trim by current
------------------------------------------------------

The first sizing showed that g followed ``vddf`` from 1.08 V to 1.32 V and
that the Rf ladder's switches added 0.11 to 0.13 to g. The plan changed to a
regulated ``vddf``, a Q trim by a current DAC on DC nodes with a fixed Rf,
and two temperature knobs. A review of the changed plan with short ngspice
decks on the kit's models found R20 to R24, and a reading of the changed
plan at the same review found R25.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - A reference of the constant-gm current alone moves ``vddf`` by +3.7
       to +6.4 mV/K, which puts the pass device in dropout at 85 C and
       1.08 V, against the few tenths of a mV/K that g needs.
     - fatal
     - The reference sums the constant-gm current and a CTAT current, and
       the sizer chooses their ratio. Dropout is checked at ss, 0 C and at
       ff, 85 C at 1.08 V.
     - ``armgyrator/reference.py``, whose coefficient at CTAT shares of 0.2
       and 0.6 agrees with a bench of the reference alone in ngspice at 0,
       27 and 85 C within 2% (``tests/test_reference.py``). The sizer's
       rows ``dropout`` and ``pass_gate`` at every process and temperature
       at 1.08 V (``tests/test_sizer.py`` holds them 1 mV either side of
       the limit). The CTAT current carries the process's VGS, about 7%
       each way at the shares that g wants, so the sum bar is trimmed once at
       27 C (``doc/sizer.rst``). The line bench (``benches/line.sp``)
       prints ``vddf`` at every corner, and at tt its coefficient from 0 C to
       85 C in the drawn block is +0.400 mV/K against the design's
       +0.381 mV/K (``tests/test_benches.py`` holds it within 20%). The
       block has no input for the sum bar's trim yet (``doc/bpf.rst``).
   * - R21
     - A loop whose phase margin comes from a resistor in series with the
       decap cannot also reject at fc (46 degrees with 17 to 19 dB at
       2 GHz, or 38 to 40 dB with 14 to 18 degrees).
     - serious
     - The regulator is compensated at the pass gate and the decap is
       low-loss. Phase margin and both rejections come from one model of
       the same regulator.
     - ``armgyrator/regulator.py``, held to a hand calculation of its line
       regulation and of its impedance at 2.2 GHz, and its phase margin to
       a two-pole loop within 2 degrees (``tests/test_regulator.py``). The
       sizer's rows ``phase_margin``, ``psrr_lf`` at 1 MHz and 200 MHz and
       ``psrr_fc`` come from that model. In the block the loops bench gives
       43.4 to 65.2 degrees (ff_0c at power-up misses our row ``ldo_pm``),
       and the psrr bench 18.4 to 18.7 dB in the low band and 8.9 to
       20.3 dB at fc, all open on ``signoff/pending``.
   * - R22
     - The largest Q code at +35% of 0.9 mA draws 3.3 mA at tt and 4.2 to
       4.8 mA at ff, 85 C.
     - serious
     - The largest Q code draws at most 2.75 mA at tt, 27 C, and idd at
       ff, 85 C is held with the largest Q code.
     - The sizer's rows ``idd_largest`` and ``idd`` at the DAC's top code,
       with the bias, the reference and the regulator counted
       (``tests/test_sizer.py`` holds ``idd`` at 3.999 and 4.001 mA). The
       op bench (``benches/op.sp``) prints ``idd`` at the largest Q code at
       all six corners through ``signoff run``. At schematic level it draws
       4.03 mA at ff_85c, which stays open on ``signoff/pending``.
   * - R23
     - One rail coefficient cannot centre both ends of the band, since g
       moves with ``vddf`` by -0.30/V at 1.9 GHz and -0.80/V at 2.3 GHz.
     - serious
     - Both knobs are solved against every Ca code and process at once,
       and a third knob that follows the Ca code is added where no pair
       holds every code.
     - The sizer's search over the rsil share and the CTAT share with
       every process at three frequencies, and its check in ngspice over
       every Ca code, temperature and supply (``design/bpf.check.csv``).
       The third knob is not built. Its state is in ``doc/sizer.rst`` and
       in the pending row ``armgyrator:sizer``. The ac bench holds the codes
       found at 27 C at every corner of the block at schematic level
       (``doc/bpf.rst``).
   * - R24
     - 5 mV of line regulation costs up to 0.004 of g, twice its share.
     - minor
     - The row is 2.5 mV, which needs a loop gain near 100.
     - The sizer's row ``line`` from 1.08 V to 1.32 V at every process and
       temperature (``tests/test_sizer.py`` holds 2.49 and 2.51 mV). The
       line bench (``benches/line.sp``) and our row ``vddf_line`` at 2.5 mV
       in ``signoff/bpf.toml``. At schematic level ``vddf`` moves by 52.5 to
       65.0 mV, because the reference follows ``vdd`` (``doc/bpf.rst``), and
       the row stays open on ``signoff/pending``. ``tests/test_benches.py``
       holds the line figure at ss_85c to two separate operating points.
   * - R25
     - A trim aimed at a different g for each process needs the tester to
       know the die's process, which it cannot at 27 C.
     - serious
     - The aim is one value for each Ca code at every process.
     - The sizer solves one aim per Ca code over all processes and refuses
       a trim table with two aims for one Ca code
       (``tests/test_sizer.py``). The check in ngspice trims toward the
       same aims, and so does the ac bench at every process, from the aims
       in ``design/bpf.json``.

Review of the block at schematic level
--------------------------------------

A review of the block at schematic level, with the trim of 27 C and 1.2 V
held, found R26 to R31. R27 and R28 (the top of the band with slow
passives and the frequency trim) and R29 and R30 (the bandgap reference)
are carried here with the parts that cover them, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - Rows of Q and gain at 1.08 V and 1.32 V pass a tank that oscillates
       with ``in`` open. At ss_85c and 1.32 V one code read +2.06 dB at Q
       20.26 and 16 degrees, which by (1 - G cos phi) / Q gives g of about
       -0.015, and every corner had such a code at 1.32 V.
     - serious
     - The ac deck prints ``g_open``, the signed g from Re(Y) at ``out``
       with ``in`` open, for every Ca code at 1.08 V, 1.2 V and 1.32 V with
       the codes held, and a row of our own holds it between +0.005 and
       +0.029. The supply points are altered inside the one deck.
     - Our rows ``g_open``, ``q_loaded_supply`` and ``gain_supply`` of the
       ac bench at all six corners through ``signoff run``. Measured
       directly, g at 1.32 V reads -0.0026 at ss_85c and +0.0013 to
       +0.0086 at the other corners. The estimate gives the tank without
       its input branch, and with ``in`` open the branch adds about 0.014
       of loss (``doc/bpf.rst``). The
       rows miss at schematic level and stay open on ``signoff/pending``.
       ``tests/test_ac_bench.py`` holds ``g_open`` to the ideal tank, to
       each end of its window in both directions of the supply, and to the
       impedance with ``in`` open on the block.
   * - R31
     - With 30 fixed-seed mismatch samples at tt_0c, each trimmed at 27 C
       and 1.2 V, 14 samples missed loaded Q or gain (Q 8.69 and gain
       -3.54 dB at worst), because the Q codes of the nominal die already
       reach the top of the DAC from Ca code 4 up. fc spread by 1.17% at Ca
       code 4 against the 1% stretch row.
     - serious
     - The mc bench trims each sample and holds loaded Q, gain, g with
       ``in`` open and ``vddf`` of the middle code on every sample by rows
       of our own, and the sizer sizes the Q DAC's range for three sigma
       of the mismatch of g at 27 C.
     - The mc bench (``benches/mc.sp``) and our rows ``q_loaded_mc``,
       ``gain_mc``, ``g_open_mc`` and ``vddf_mc`` over 30 samples through
       ``signoff run``, with the stretch row ``fc_spread``. At Ca code 4
       loaded Q and gain hold on every sample, g lies above the window on
       7 samples, all at Q code 63, ``vddf`` lies more than 15 mV from its
       level on 9, and fc spreads by 1.06% (``doc/bpf.rst``). The misses
       stay open on ``signoff/pending``. The sizer's rows for the DAC's
       range are not built yet (``armgyrator:sizer``).
