Comparison with the paper
=========================

The filter of 'Frequency-Tunable Bandpass Filter Design Using Active
Inductor' (Seok-Jin Lee and Seok-Woo Choi) is a second-order bandpass filter
built on a two-transistor grounded active inductor. A feedback resistor R on
the gate of M2 raises the inductor's Q (section 2, Fig. 2), and a tuning
circuit of Ca and Rx sets the centre frequency and the gain (section 3,
Fig. 4). The paper simulates the filter in a 0.18 um CMOS process and reports
a Q of 20.5 and a bandwidth of 90 MHz at 1.86 GHz, tunable from 1.86 GHz to
2.38 GHz.

We code equations (1), (2), (7) and (8) of section 2 and (9) to (12) of
section 3 exactly as printed in ``armgyrator/paper.py``. Beside them we solve
the circuits of Fig. 3 and Fig. 4 with sympy, and we recompute from the
paper's own numbers what can be recomputed. The figures below come from
running ``armgyrator paper``, which prints every row of
``armgyrator/paper_study.py`` as a ``name = value`` line. The paper's figures
belong to a 0.18 um process and are compared here, never used as pass marks.

The active inductor
-------------------

We solve Fig. 3 by KCL at its three nodes, with Cgd neglected as the paper
does. Node v1 is the tank node ``out``, with Cgs1 to ground, Cgs2 to v3 and
the current gm2 (v3 - v1) of M2 flowing in. Node v2 is the drain of M1, with
go1 to ground and gm1 v1 drawn out. R joins v2 to v3. The input admittance is

.. math::

   Y_{in} = s C_{gs1} + \frac{(g_{m2} + s C_{gs2})(g_{m1} + g_{o1})}{g_{o1} + s C_{gs2}(1 + R g_{o1})}

This splits exactly into Cgs1 in parallel with a conductance G and a series
branch Rs + sL. No condition on gm2 against w Cgs2 is needed for the split.
The element values simplify when gm1 and gm2 (1 + R go1) are both much larger
than go1.

=======  =====================================================  ==========================
element  exact, Cgd neglected                                   simplified
=======  =====================================================  ==========================
C        Cgs1                                                   Cgs1
G        (gm1 + go1) / (1 + R go1)                              gm1 / (1 + R go1)
L        Cgs2 (1 + R go1)^2 / ((gm1 + go1)(gm2 (1 + R go1)      Cgs2 (1 + R go1) /
         - go1))                                                (gm1 gm2), eq (7)
Rs       go1 (1 + R go1) / ((gm1 + go1)(gm2 (1 + R go1)         go1 / (gm1 gm2)
         - go1))
=======  =====================================================  ==========================

Eq (8) is exactly the Q of the parallel tank at the inductor's self-resonance,
Rp sqrt(Cgs1 / L) with Rp = (1 + R go1) / gm1, when Rs is ignored. It is not
the Q of the inductor at the filter's operating frequency, which at low
frequency is about w L / Rs. Every element above is positive while
gm2 (1 + R go1) exceeds go1, so within Fig. 3 the feedback resistor raises Q
by raising Rp and L, and the circuit gives no negative resistance. Eq (2) is
the R = 0 limit of eq (8).

The filter
----------

The figures of the paper are missing from our copy, so we take Fig. 4 from
the text and the equations, as the section 'The filter' of the armgyrator
architecture does. The source drives ``out`` through Rx. The input coupling
capacitor Cin only blocks DC and is a short at RF, so it does not enter the
transfer function. At ``out`` sit Ca, Ceq and Req to ground and the
inductor's series branch Rs + sL to ground. With C = Ca + Ceq, KCL at ``out``
gives

.. math::

   H(s) = \frac{\frac{s}{R_x C} + \frac{R_s}{R_x C L}}
   {s^2 + s\left(\frac{R_s}{L} + \frac{1}{C R_x} + \frac{1}{C R_{eq}}\right)
   + \frac{1}{L C} + \frac{R_s}{R_x L C} + \frac{R_s}{R_{eq} L C}}

At resonance the series branch acts as a parallel resistance of
Rs (1 + QL^2) with QL = w0 L / Rs, and the gain follows eq (12) only with
that resistance in place of Rs.

Recomputed figures
------------------

Equation (9) and Table 3
~~~~~~~~~~~~~~~~~~~~~~~~

The bandwidth of a second-order bandpass section in this form is its s
coefficient in rad/s, so eq (9) as printed is a low-Q section.

==================================  ==============  ======================
figure                              recomputed      paper
==================================  ==============  ======================
centre of eq (9)                    1.862 GHz       1.86 GHz
bandwidth of eq (9)                 3.008 GHz       90 MHz
Q of eq (9)                         0.619           20.5
s coefficient for 90 MHz            5.655e8 rad/s   1.89e10 rad/s printed
fc / bandwidth, proposed filter     20.67           20.5, 0.8% lower
fc / bandwidth, filter of Fig. 1    3.72            3.72
==================================  ==============  ======================

The bandwidth of eq (9) is 33 times the 90 MHz that the paper reports.

Table 4
~~~~~~~

Eq (11) through the 1.86 GHz row (Ca of 10 pF) and the 2.38 GHz row (Ca of
4.5 pF) gives L = 0.518 nH and Ceq = 4.13 pF. With these, eq (11) puts the
7.25 pF row at 2.073 GHz, 0.6% above the 2.06 GHz of Table 4.

The paper chooses Rx for a gain of 0 dB at each row. Eq (12) reaches 0 dB
only as Rs || Req grows without bound, whatever finite Rx is used. The table
gives, for each row, the loaded Q w0 (Ceq + Ca) Rx that the filter would have
if the tank's own loss were cancelled, and the Rs || Req that eq (12) needs
for -0.5 dB and -1 dB.

=========  =====  ======  ==============  ================  ================
fc (GHz)   Ca     Rx      loaded Q, Rx    Rs || Req for     Rs || Req for
           (pF)   (ohm)   only            -0.5 dB (ohm)     -1 dB (ohm)
=========  =====  ======  ==============  ================  ================
1.86       10     110     18.2            1856              902
2.06       7.25   175     25.8            2953              1434
2.38       4.5    700     90.3            11814             5737
=========  =====  ======  ==============  ================  ================

A parallel tank fed through Rx has a mid-band gain equal to its loaded Q times
w0 L / Rx. With the L and Ceq above, the stated Q of 20.5 at 1.86 GHz with
Rx = 110 ohm would therefore come with a gain of +1.05 dB, and a gain of 0 dB
with a loaded Q of 18.2.

Equation (10) against the circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper gives no values for Rs and Req, so we compare printed eq (10) with
the circuit at one sample of our own. It uses the 1.86 GHz row of Table 4
(Ca = 10 pF, Rx = 110 ohm), L and Ceq from above, Rs = 1 ohm and
Req = 1 kohm. Eq (10) has no Ceq and is evaluated with Ca alone.

=================================  =============  ==============
figure                             eq (10)        circuit
=================================  =============  ==============
numerator, s coefficient (1/s)     1.000e11       6.434e8
numerator, constant (1/s^2)        0              1.242e18
denominator, s coefficient (1/s)   2.939e9        2.644e9
denominator, constant (1/s^2)      1.947e20       1.380e20
natural frequency                  2.221 GHz      1.869 GHz
gain at the natural frequency      +30.6 dB       -12.2 dB
=================================  =============  ==============

Eq (12) gives -40.9 dB at this sample. With Rs (1 + QL^2) = 38.0 ohm in place
of Rs it gives -12.0 dB, within 0.2 dB of the circuit.

Errata
------

We checked the printed equations against the circuits with sympy. A unit check
scales every admittance by the same factor, so that all terms of one sum must
scale alike.

========  ==================================================================
equation  finding
========  ==================================================================
(1)       With the labels of Fig. 2, L = Cgs1 / (gm1 gm2) names the wrong
          capacitor. The R = 0 limit of eq (7) and of the circuit is
          Cgs2 / (gm1 gm2). The paper's own remark that (7) is (1) times
          (1 + R go1) holds only with Cgs2. Swapping the labels of M1 and M2
          would mend (1) but break (2), so no labelling of Fig. 1 fits both.
(3)       The term s Cgs1 v1 of the current into v1 is missing.
(5)       R divides only the second term inside s Cgs2 (...), so the bracket
          adds a voltage to a current. The circuit gives
          0 = s Cgs2 (v3 - v1) + (v3 - v2) / R.
(6)       The four terms that (6) sums and inverts are of ohms, ohms, ohms
          squared and ohms cubed.
(9)       The s coefficient 1.89e10 gives a bandwidth of 3.0 GHz, not 90 MHz.
(10)      The numerator has 1 / (Ca Rs) where the circuit has 1 / (Ca Rx). It
          drops the numerator's zero Rs / (Rx Ca L), the constant
          Rs / (Req L Ca) of the denominator and Ceq.
(12)      Rs is taken as a parallel resistance. At resonance the series
          branch acts as Rs (1 + QL^2).
========  ==================================================================

What we could not recompute
---------------------------

Table 2's transistor sizes, the Q of 20.5, the 90 MHz and 500 MHz bandwidths
of Table 3, and the tuning curves of Fig. 6 and Fig. 7 all come from
simulation with the paper's 0.18 um models, which we do not have. The paper
gives no values for gm1, gm2, go1, Cgs1, Cgs2, R, Rs or Req, so equations (7),
(8), (10) and (12) cannot be evaluated at the paper's own design point. The
images of Fig. 1 to Fig. 7 are missing from our copy. The circuit of Fig. 4 is
therefore taken from the text, the bias circuit of Fig. 5 is known only by its
description, and whether Fig. 1 labels its transistors differently from
Fig. 2 cannot be seen.
