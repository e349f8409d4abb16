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
``armgyrator/check.py``     the trim in ngspice at 27 C and 1.2 V, and every
                            corner, temperature, supply and Ca code with the
                            codes held
==========================  ====================================================

The specification's numbers come from ``signoff/bpf.limits.toml``, and our
own targets (the g window and its split, headroom, supply and temperature
levels, ranges of the search) from ``design/bpf.targets.toml``.

Both ladders sit at ground potential and every switch is an NMOS with the
full code level on its gate. Each ladder is a base in series with one
segment, and each step is a bar in series with its switch across that
segment. The step conductances are binary, so a step of the code moves the
ladder by a few ohm while every bar is hundreds of ohm or more, and each
switch gets the fewest fingers that keep its on-resistance within a tenth of
its branch. A code bit of 1 turns its switch off and takes its shunt away, so
the ladder grows. With every code input low both ladders are at their
smallest, the most damped state. Values longer than the generator's longest
bar become equal bars in series.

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

Method
------

The search is scipy's differential evolution over eight variables: the widths
of M1 and M2, the length of M1 (0.13, 0.18, 0.26 or 0.5 um) and of M2 (0.13
or 0.18 um), both branch currents, the coupling capacitance around the Rf
ladder and the rsil share of Rf. It starts from the point of
``design/bpf.targets.toml`` and draws 96 candidates with a fixed seed. For
each it trims a plain Rf at 27 C and 1.2 V to the middle of the g window at
1.9 and 2.3 GHz for each process, and takes the worst margin of headroom,
saturation, idd and g at every temperature and supply with that Rf held.

The construction then aims g at 27 C for each process where the predicted
drift is centred in the window, sizes the bank for the binding corners,
builds the Rf ladder over the Rf that every process and Ca code needs and
the Rx ladder over the Rx that gives the x of the best balance of Q and gain,
and picks the trim table. Every row is then evaluated at every process,
temperature, supply and Ca code.

Compensation of the drift
-------------------------

The study ``doc/studies/g_drift.py`` found that with Rf trimmed at 27 C and
M1 at 0.13 um, g moves by 0.055 to 0.125 from 0 C to 85 C, driven by the gds
of M1 and of its load. Near the peak of Q an rsil share of Rf cancels little,
because g hardly depends on Rf there. We therefore lengthen M1. Its gds falls,
the least g that Rf can reach falls well below zero, and the trim point moves
onto the steep side of g against Rf, where the +3100 ppm/K of an rsil section
cancels the drift. The load is lengthened to 0.5 um at 5 uA/um and ``n2``
lowered to 0.5 V, which keeps the load further in saturation at 1.08 V.

``.venv/bin/python doc/studies/compensation.py`` shows the inductor alone at
the search's start point, with Rf trimmed at 27 C and 1.2 V and held.

=======  =======  ====  ========  ===========================  =====  =================
case     process  GHz   Rf, ohm   g at 0, 27 and 85 C, 1.2 V   drift  g at 85 C, 1.08 V
                                                                       and 1.32 V
=======  =======  ====  ========  ===========================  =====  =================
before   tt       1.9   no trim   least g +0.092
before   ss       1.9   no trim   least g +0.099
before   ff       1.9   no trim   least g +0.052
after    tt       1.9   451       +0.024, +0.017, +0.005       0.019  +0.048, -0.023
after    tt       2.3   512       +0.020, +0.017, +0.027       0.010  +0.145, -0.047
after    ss       1.9   450       +0.023, +0.017, +0.005       0.019  +0.050, -0.026
after    ff       1.9   451       +0.023, +0.017, +0.008       0.015  +0.053, -0.016
after    ff       2.3   452       +0.024, +0.017, +0.010       0.014  +0.085, -0.032
=======  =======  ====  ========  ===========================  =====  =================

Before, M1 at 0.13 um and Rf all rppd, no Rf brings g down to 0.017 at this
point (least g 0.05 to 0.27). After, M1 at 0.5 um and half of Rf in rsil,
the drift over temperature at 1.2 V is 0.010 to 0.019, against 0.055 to 0.125
before. At ss and 2.3 GHz the trim is not reached. The supply now dominates.
From 1.08 V to 1.32 V at 85 C, g moves by 0.07 to 0.19, mostly through the
gds of the load and of M2 as ``vddf`` moves. Two further attempts are
recorded from runs of the model at this point: holding ``n2`` at a fixed
distance below ``vddf`` moved g at 0 C and 1.08 V from +0.048 to +0.046, and a
load at 1.0 um lost the trim at 2.3 GHz through its capacitance. The window
over supply is not met.

Ladder switches
---------------

``.venv/bin/python doc/studies/ladder_switches.py`` shows what the Rf
ladder's switches do in the committed design, at tt, 27 C, 1.2 V and Ca code
0. Their capacitance at the ladder's nodes adds 0.11 to 0.13 to g at the low
codes, against a plain bar of the same value.

=======  ========  ==============  =================  ===========
Rf code  Rf, ohm   g, switches     g, switches        g, plain bar
                                   without capacitance
=======  ========  ==============  =================  ===========
0        588       +0.130          +0.010             -0.013
32       753       +0.069          -0.021             -0.045
63       1711      +0.060          -0.050             -0.088
=======  ========  ==============  =================  ===========

The smallest switch of the model is two fingers of 8 um, which is 25 to 100
times wider than the small steps need. The ladder therefore starts at ``n3``
so that the switches sit on the ``n2`` side, where a run of the model moved
g by about half as much. Narrow switches need the switch model at a smaller
finger, which is not built.

The committed design
--------------------

``make size`` (``armgyrator size bpf --best --check -j 2``) wrote the
committed ``design/bpf.json`` in 235 s of wall time and 6.0 core-minutes with
42 ngspice runs, 9 for the switch model and 33 for the check. The search
kept its start point: M1 192 um by 0.5 um, M2 192 um by 0.13 um, 1.15 mA and
1.93 mA, two plates of 27.3 um on each side of the Rf ladder, and half of Rf
in rsil. The worst margins of that run:

================  =========================  ==========  ==========
row               worst at                   figure      limit
================  =========================  ==========  ==========
headroom          ss_0c 1.08 V               1.022 V     1.03 V
saturation_load   ff_85c 1.08 V              0.418 V     0.377 V
g_low             ss_0c 1.32 V ca 4          -0.059      +0.005
g_high            ff_85c 1.08 V ca 0         +0.087      +0.029
drift             tt ca 4                    0.106       0.012
rf_step           tt ca 6                    0.037       0.004
rx_step           ss ca 2                    6.1%        3%
fc_highest        ss_85c 1.08 V              1.25 GHz    2.3 GHz
fc_lowest         ff_0c 1.32 V               1.26 GHz    1.9 GHz
idd               ff_85c 1.2 V               4.62 mA     4 mA
idd_typical       tt_27c 1.2 V               3.48 mA     3.0 mA
psrr_fc           ss_0c 1.2 V ca 7           -0.8 dB     20 dB
servo             ss_0c                      1642 Hz     2000 Hz
================  =========================  ==========  ==========

The tank resonates far below the band, because the trimmed Rf with the
switches' capacitance gives a larger L than the plain Rf for which the bank
was sized. The file lists all 16 unmet rows under ``unmet``.

Check in ngspice
----------------

``armgyrator size bpf --check`` renders the tank core with the design's
sizes (``armgyrator/templates/tank_check.sp.j2``): the gyrator, both ladders
with their switches, ties and coupling capacitors, the bank with its holds
and switches, Cin, the 50 fF load, a 50 ohm source and 1 Gohm at ``in`` for
the open case. The bias gates, the servo and the rail's source are ideal and
belong to this bench only, and the branch currents are the sizer's at each
corner and supply. For each process one deck at 27 C and 1.2 V sweeps the
admittance at ``out`` for all 512 Ca and Rf codes and takes the Rf code whose
signed g lies nearest the aim. A second deck sweeps the transfer for every
Rx code at those Rf codes and takes the best worst margin of loaded Q and
gain. The check scans every code rather than bisecting. 27 decks then hold
the codes at each process, temperature and supply and sweep the eight Ca
codes from 1 to 4 GHz in 301 points. g is Re(Y)/(omega C) at fc with C half of
dIm(Y)/domega (``tests/test_measure.py`` compares it with a hand
calculation on an ideal RLC tank).

In the committed ``design/bpf.check.csv``, 51 of 216 rows have g between
+0.005 and +0.029, loaded Q of at least 10 and gain within 3 dB. g in ngspice
runs from -0.064 to +0.073 and fc from 1.00 to 1.62 GHz. Against the model,
g in ngspice is lower by 0.010 on average, the median difference is 0.010
and the largest 0.023 over the 214 rows where both read a resonance. That is
as large as the drift's share of the window, so the model alone cannot hold
the split.

Benchmark
---------

``make bench-sizer`` (``doc/studies/bench_sizer.py``) runs the sizer with
its check on one thread, then the same differential evolution with the same
variables, bounds, seed and start, where each candidate is evaluated in
ngspice at tt, 27 C and 1.2 V only. Each candidate bisects Rf at 1.9 and
2.3 GHz in 7 steps on g from a run of the gyrator alone, 16 runs a candidate,
and the search stops after 24 candidates. It is a benchmark and gates
nothing.

=================================  ============  =========  ============
run (make bench-sizer)             ngspice runs  wall time  core-minutes
=================================  ============  =========  ============
sizer and its check, all corners   42            326 s      5.84
ngspice in the loop, 24 candidates 384           59 s       0.99
=================================  ============  =========  ============

Over the sizer's 96 candidates the search in the loop would take about 1536
runs at tt and 27 C alone, 37 times the sizer's 42 for every corner,
temperature and supply. The 1536 runs are extrapolated from the 24
candidates run, not simulated.

Not done
--------

A design that meets the rows. The supply drift, the capacitance of the
ladder switches, the coverage of the band and idd are open, and so is the
model's error of about 0.010 in g. The narrow switch model and a sizing of the
bank around the trimmed ladder come next. Each is part of armgyrator:sizer on
``signoff/pending``, with the worst figures above.
