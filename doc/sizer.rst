Sizer of the filter
===================

The sizer chooses the sizes of the filter block ``bpf`` so that every row of
the specification holds at every corner, temperature and supply with the
trim codes set once at 27 C and 1.2 V. It is not finished. This page
describes the parts that are built, the question that decides the design,
and what is still open.

Models
------

==========================  ====================================================
module                      gives
==========================  ====================================================
``armgyrator/bias.py``      the branch currents of the constant-gm bias at each
                            corner and supply, holding gm1 R and gm2 R with R an
                            rppd bar, from the device tables
``armgyrator/switches.py``  on-resistance and capacitances of the NMOS ladder and
                            bank switches per corner and supply, from one
                            ngspice deck per corner
``armgyrator/filter.py``    the whole tank as a nodal network: the gyrator, the
                            Rf ladder between its coupling capacitors, the Ca
                            bank, the Rx ladder behind Cin, the 50 fF load, and
                            the tank's fc, C, g with ``in`` open and x with
                            ``in`` driven from 50 ohm
``armgyrator/measure.py``   g, fc and C from an admittance sweep, and the peak,
                            -3 dB band and phase from a transfer, for the
                            ngspice benches
``armgyrator/sizer.py``     the rows and their margins, the search and the
                            construction of the bank, the ladders and the trim
                            table
==========================  ====================================================

The specification's numbers come from ``signoff/bpf.limits.toml``, and our
own targets (the g window and its split, headroom, supply and temperature
levels, ranges of the search) from ``design/bpf.targets.toml``.

Both ladders sit at ground potential and every switch is an NMOS with the
full code level on its gate. A code bit of 1 turns its switch off, so that
the step adds to the ladder. With every code input low both ladders are at
their smallest, the most damped state.

Rows
----

Each row carries a margin scaled to its limit, positive inside. The figure
of merit of a design is its worst margin.

================  ============================================  ==========================
row               holds when                                    evaluated at
================  ============================================  ==========================
headroom          n3 at most vdd less 50 mV                     every corner and supply
saturation        M2 and M1's load 50 mV past saturation        every corner and supply
g window          g between +0.005 and +0.029                   every corner, supply, code
drift             g moves at most 0.012 over temperature and    each process and Ca code
                  supply
rf_step, rx_step  one Rf step moves g by at most 0.004, one     each process and Ca code
                  Rx step moves x by at most 3%
q_loaded, gain    loaded Q at least 10, gain within 3 dB        every corner, supply, code
inband, fc        1.9 GHz inside a code's band at ff, 2.3 GHz   ff and ss corners
                  at ss, and the ends of the tuning range
idd               at most 4 mA, and 3.0 mA at tt 27 C           ff_85c and tt_27c
rail_rc           the vddf rail's RC at least 2.7 ns            once
psrr_fc           at least 20 dB at fc with the vddf rail       every corner and code
servo             the Cc loop's damping rule leaves the servo   ss_0c
                  a unity-gain frequency of at least 2 kHz
power_up          the power-up codes give more g and more x     each process and Ca code
                  than the trimmed ones
================  ============================================  ==========================

``tests/test_sizer.py`` holds each row to a case just inside and just past
its limit.

Drift of g over temperature
---------------------------

The question that decides the design is whether the tank's own loss g can
stay between +0.005 and +0.029 from 0 C to 85 C with Rf trimmed at 27 C. The
study ``.venv/bin/python doc/studies/g_drift.py`` takes the five points of
the L and Q grid whose Q in the model exceeds 50, all at ss, trims Rf at 27 C
to g = 0.017 with the inductor alone, and computes g at 0 C and 85 C. It
tries three ways of cancelling the drift: the constant-gm bias of the plan,
fixed currents or a fixed I1 instead, and a share of rsil in Rf.

======  =============  ==========  =========  =========  ==========
point   bias           rsil share  g at 0 C   g at 85 C  drift
======  =============  ==========  =========  =========  ==========
p1111   constant gm    0           -0.0076    +0.0746    0.082
p1111   fixed          0           -0.0126    +0.0855    0.098
p1111   constant gm    0.5         -0.0018    +0.0704    0.072
p982    constant gm    0           -0.0105    +0.0846    0.095
p982    constant gm    0.5         -0.0039    +0.0796    0.084
p1396   constant gm    0           -0.0030    +0.0623    0.065
p1396   constant gm    0.5         +0.0026    +0.0576    0.055
======  =============  ==========  =========  =========  ==========

The study prints all five points, and every one drifts by 0.055 to 0.125,
five to ten times the budget of 0.012. The constant-gm bias takes off 0.010
to 0.036 against fixed currents, and half of Rf in rsil another 0.003 to
0.016. Near the peak of Q, g hardly depends on Rf, so a temperature
coefficient of Rf cannot cancel much. The same study puts the values of
27 C back one at a time at 85 C. The gds of M1 and of its load, which rise
by 11% and 24% at constant gm, account for 0.054 of the 0.068 that g gains
at p982. The plain circuit therefore cannot hold the window, and
armgyrator:sizer stays on ``signoff/pending`` with this figure. The
compensation must act on the conductance at ``n2``.

First run of the search
-----------------------

``armgyrator size bpf --best --into /tmp/sz2`` ran the search with a
population of 3 for 3 generations, 84 candidates in 134 s of wall time. The
best candidate's worst margin was -33, in units of each row's scale, since
in every candidate g lies far outside its window at some corner. The construction
then sized the bank (450 fF fixed, units of 266, 562 and 1217 fF, largest
frequency step 6.9%) and stopped with a one-line reason: the Rf ladder's
smallest step, 7.2 ohm, would be an rppd bar 0.29 um long even at 20 um
wide. No design file is written, and none is committed.

Not built yet
-------------

The compensation of the drift, a construction of the bank and the ladders
that meets the coverage rows, ``design/bpf.json``, the check in ngspice
(``armgyrator size bpf --check`` and ``design/bpf.check.csv``), the rerun of
the sizer in CI and the benchmark against a search with ngspice in the loop
are not done. Each is part of armgyrator:sizer on ``signoff/pending``.
