Models of the active inductor
=============================

The sizer predicts the gyrator's inductance, its Q and its supply transfer
with ``armgyrator/nodal.py``, a small-signal nodal model fed by the device
tables. This page describes the model, the ngspice bench that scores it on
the L and Q grid, and the results. The paper's equations (7) and (8) of
'Frequency-Tunable Bandpass Filter Design Using Active Inductor' (section 2)
are scored on the same grid for comparison.

The nodal model
---------------

The model solves the gyrator as a linear network at one frequency. Its nodes
are ``out``, ``n2``, ``n3``, ``nfb``, ``vddf``, the decap's inner node and the
inner gate of each transistor. ``vdd`` is either AC ground, when the model
drives 1 A into ``out`` for Zin, or the driven node, when it gives the
transfer from ``vdd`` to ``out``. The servo's output, the far end of Rb, is
an AC ground.

===============  =====================  ==================================================
element          between                values from
===============  =====================  ==================================================
M1               ``n2``, ``out``, vss   tables at I1, VDS = ``n2`` reference, VSB = 0
M2               ``vddf``, ``n3``,      tables at I2, VDS = ``vddf`` - ``out``,
                 ``out``, vss           VSB = ``out``
M1's load        ``n2``, gate and       pmos tables at I1, VDS = ``vddf`` - ``n2``, its
                 source on ``vddf``     gate referred to ``vddf`` as its mirror is
M2's sink        ``out``, gate at vss   tables at I2, VDS = ``out``
Rf               ``n2`` to ``nfb``      the kit's rppd card, end capacitance to vss
Cc               ``nfb`` to ``n3``      the kit's cap_cmim card
Rb               ``n3`` to the servo    the kit's rhigh card, end capacitance to vss
rail             ``vdd`` to ``vddf``    series resistor, decap with its damping resistor
===============  =====================  ==================================================

Each transistor carries gm, gds and gmb, the full charge matrix and its gate
resistance. The tables give nine capacitances per um, each -dQx/dVy, so that
Cdg and Cgd differ and the transcapacitances of the PSP charge model are
kept. The row and column sums of the matrix give the bulk terms. The gate
resistance is the kit's contact term RINT / (W L), since the kit sets no gate
sheet resistance with rfmode = 0. ``passives.py`` gives Rf, Rb and Cc from
the kit's model cards at the corner's resistor and capacitor sections and
temperature.

The operating point comes from the tables alone. The servo holds ``n2`` at
its reference, so M1's VGS is the one that carries I1 there, ``out`` equals
it, and M2's VGS at I2 with its body effect sets ``n3``. ``vddf`` is ``vdd``
less the rail's drop at I1 + I2. The lookup ``Table.at_density`` enters each
table at the device's current density, VDS, VSB and finger count. Widths must
be whole even numbers of 8 um fingers, the finger of the tables. The model
reports the servo's headroom, ``vdd`` less 50 mV less ``n3``.

``nodal.zin`` and ``nodal.inductor`` give Zin at ``out`` with L = Im(Zin) /
omega and Q = Im(Zin) / Re(Zin). ``nodal.supply_transfer`` gives
v(``out``) / v(``vdd``) with a shunt load at ``out`` that stands for the
tank. ``nodal.paper_inductor`` evaluates equations (7) and (8) from the same
operating point, with Cgs including the overlap, go1 = gds1 + gds of the
load, and R = Rf.

The bench
---------

``armgyrator lq-grid`` simulates each grid point with the deck
``armgyrator/templates/lq_bench.sp.j2``. The deck holds the gyrator cell as
``armgyrator netlist`` renders it, the load and sink transistors, Rb as an
rhigh device, and a 1 A AC source into ``out``. Its bias and supply are ideal
and belong to the bench only.

==================  =========================================================
part                in the bench
==================  =========================================================
rail                ideal 40 ohm, 6 ohm and 80 pF, the model's values
load and sink       gate sources set by four Newton steps in the control
                    block, each from the measured current and gm, starting
                    from the tables' VGS
servo               an integrator on ``n2`` with a 1 F capacitor, which holds
                    ``n2`` at 0.6 V and grounds Rb's far end at AC
==================  =========================================================

We first held the currents with integrating loops as well. ngspice then
settled one trial point with the sink's gate at -11.8 V, carrying its current
by gate-induced leakage, and with a smooth clamp on the gates 25 of 180 grid
points still failed. The bench therefore sets the gates by explicit Newton
steps. A point counts only if the
simulated I1 and I2 lie within 0.1% of the grid's values and ``n2`` within
1 mV of 0.6 V. A point whose bench fails stops the run, since its score would
be unknown.

The grid
--------

``tests/cases/lq_grid.csv`` holds 180 points, written once by
``armgyrator lq-grid --write`` from a Latin hypercube with a fixed seed. Rf
is an rppd bar 1 um wide, the load and sink are 0.26 um long at about
10 uA/um, Cc is 26 um by 26 um and Rb is rhigh 0.5 um by 100 um.

===========  ===============================================
variable     range
===========  ===============================================
W1           80 to 640 um, log-uniform, even 8 um fingers
W2           160 to 1280 um, log-uniform, even 8 um fingers
L            0.13 or 0.18 um, both devices
I1           0.6 to 1.4 mA
I2           1.1 to 2.6 mA
Rf           300 ohm to 5 kohm, log-uniform
frequency    1.9, 2.1 and 2.3 GHz, in turn
corner       tt, ss and ff at 27 C, in turn
===========  ===============================================

Every point is biased within the tables, has headroom for the servo and is
inductive in the model at its frequency. 120 points are plain draws. For the
other 60, the Q-enhanced points, Rf is set where the model's Q peaks over
40 values of Rf, and the draw is kept if that Q is at least 8. Plain draws
seldom give Q above 10, so without this step the grid would hardly test the
region where the feedback cancels the loss.

A point hits when both L and Q lie within 30% of ngspice. The gate is 80% of
the points for the nodal model. Equations (7) and (8) are scored the same way
and printed, not gated. Points whose simulated Q exceeds 50 or is negative
are also reported apart.

Results
-------

``armgyrator lq-grid -j 2`` on the development machine simulated the 180
points in 13.5 s of wall time and 0.44 core-minutes.

========================  =============  ===============  ===============
predictor                 points hit     median error L   median error Q
========================  =============  ===============  ===============
nodal model               180 of 180     0.02%            0.07%
equations (7) and (8)     1 of 180       71%              84%
========================  =============  ===============  ===============

The nodal model's error lies below 0.12% in L and 0.34% in Q at nine points
of ten. Five points have a simulated Q above 50, from 75 to 711, and the
model hits all of them, with its largest Q error 7.9% at Q = 519. No point
has a negative simulated Q. CI runs the whole grid in ``tests/test_lq_grid.py``,
which prints the same lines and fails below 80%.

The equations miss because the circuit's L comes mostly from Cgd, which they
drop, and because eq (8) is the Q at the inductor's self-resonance, not at
the operating frequency (see ``doc/paper_comparison.rst``).

Earlier versions of the model and tables scored worse, and the causes are
worth keeping. With tables of four fingers of 4 um, the model put VGS of M1
and M2 16 mV to 20 mV high against the gyrator's 8 um fingers, through the
kit's narrow-width effect, and Csb of M2 28% high. With tables of one finger
count and five VDS lines, and without the gate resistance, 1/Q was high by
about 0.01 at the four points of highest Q, which is the scale of the
filter's whole g window. Fed with the simulator's own operating-point values,
the network came within 1% of ngspice's Q only with the transcapacitances
and the gate resistance in.

One point worked through
------------------------

``.venv/bin/python doc/studies/nodal_point.py p1182`` works the point p1182,
a Q-enhanced point at tt, 27 C and 2.1 GHz. W1 is 288 um in 36 fingers, W2
160 um in 20 fingers, L 0.13 um, I1 0.8387 mA, I2 2.0087 mA and Rf 951.2 ohm.
The tables give these values.

======  ========  =========  =========  =========  =========
device  gm (mS)   gds (mS)   Cgs (fF)   Cgd (fF)   Cdg (fF)
======  ========  =========  =========  =========  =========
M1      15.717    0.894      161.3      115.1      127.7
M2      23.723    1.470      114.5      65.5       81.5
load    5.802     0.206      148.8      33.7       78.7
======  ========  =========  =========  =========  =========

With go1 = 0.894 + 0.206 = 1.100 mS, R go1 = 951.2 x 1.100e-3 = 1.047.

Eq (7) gives L = Cgs2 (1 + R go1) / (gm1 gm2) = 114.5 fF x 2.047 /
(15.717 mS x 23.723 mS) = 234.4e-15 / 3.729e-4 = 0.628 nH.

Eq (8) gives Q = sqrt(gm2 Cgs1 (1 + R go1) / (gm1 Cgs2)) =
sqrt(23.723 x 161.3 x 2.047 / (15.717 x 114.5)) = sqrt(4.352) = 2.09.

The study then builds the nodal model up one part at a time.

==============================================  ========  ========
network                                         L (nH)    Q
==============================================  ========  ========
M1 and M2 with gm and Cgs, Rf, Cc and Rb        0.323     14.98
and gds and gmb, with the load's and sink's     0.583     1.88
gds
and Cgd, Cgb and the junctions, reciprocal      3.391     10.39
and the transcapacitances                       3.281     14.96
and the gate resistance, the whole model        3.296     15.11
ngspice                                         3.296     15.08
==============================================  ========  ========

Cgd, Cgb and the junctions raise L almost six-fold, to more than five times
what equation (7) gives. The
transcapacitances and the gate resistance move Q by 45%, so the model needs
both to follow Q where the feedback enhances it.

Supply transfer
---------------

``tests/test_nodal.py`` compares v(``out``) / v(``vdd``) from the model and
from the bench at three points of the grid, a plain point at tt, a plain
point at ss and the Q-enhanced point with the highest Q. The tank at ``out``
resonates at the point's frequency with the model's L, and its resistor
stands for Rx and the 50 ohm source at x = 0.07. The bench couples that
resistor through 1 F, so that it leaves the bias alone.

=======  ======  =========  ============  ============  ============
point    corner  frequency  Q (ngspice)   model (dB)    ngspice (dB)
=======  ======  =========  ============  ============  ============
p000     tt      1.9 GHz    1.2           -23.33        -23.33
p004     ss      2.1 GHz    2.1           -22.73        -22.76
p982     ss      1.9 GHz    711           -3.71         -3.69
=======  ======  =========  ============  ============  ============

The test allows 1 dB. These transfers are far from the 20 dB of supply
rejection that the specification asks at fc, because the grid's rail of
40 ohm and 80 pF is only a placeholder. The rail's design is the sizer's.

Limits
------

The model and the bench share the PSP model's linearisation, so the score
tells that the model is the small-signal circuit of the kit's devices, not
that the kit is right. The grid covers 27 C only, and its bias, rail and
servo are ideal. The model does not include the wiring of a layout. It needs
even finger counts, since an odd count changes the kit's drain junction.
