Gyrator cell
============

The gyrator is the active inductor at the centre of the filter. M1 is a
common-source NMOS with its gate on the tank node ``out`` and its drain on
``n2``. M2 is an NMOS follower with its source on ``out`` and its gate on
``n3``. The feedback resistor Rf (rppd) and the coupling capacitor Cc
(cap_cmim) run in series from ``n2`` to ``n3``. Cc breaks the DC path so that
``n2`` can sit near mid-supply while a servo drives ``n3`` through Rb. M1's
load, M2's sink, Rb and the servo live outside this cell.

Ports
-----

=========  ==============================================================
port       meaning
=========  ==============================================================
``out``    tank node, gate of M1 and source of M2
``n2``     drain of M1, where the load and Rf connect
``n3``     gate of M2, fed through Cc and biased through Rb
``vddf``   local filtered rail for the drain of M2
``vss``    ground, the guard ring and the bodies of M1 and M2
=========  ==============================================================

The internal node between Rf and Cc is ``nfb``. The top plate of Cc is on
``n3``.

Starting sizes
--------------

The sizes in ``design/gyrator.json`` are starting values for the layout
flow. The sizer will replace them once it exists, so no figure on this page
is a pass mark.

====  ===================  =============================================
part  size                 reason
====  ===================  =============================================
M1    80 um / 0.13 um,     0.9 mA at about 11 uA/um
      10 fingers of 8 um
M2    160 um / 0.13 um,    1.7 mA at about 11 uA/um
      20 fingers of 8 um
Rf    rppd 1 um by 3.6 um  about 1.0 kOhm
Cc    cap_cmim 26 by 26    about 1.0 pF, about 8 times Cgs2
====  ===================  =============================================

The hand calculation starts from the current budget of 0.9 mA in the M1
branch and 1.7 mA in the M2 branch at tt and 27 C. The stack VGS1 + VGS2
must stay near 1.05 V at 27 C so that the servo, which can reach about
50 mV below ``vdd``, still drives ``n3`` at the slow corner. That asks for
moderate inversion. A 10 um device at L = 0.13 um, VDS = 0.6 V and no body
bias gives the following at tt and 27 C (run: ``doc/studies/run mos_op.sp``).

=======  ============  ===========  ========================
VGS (V)  ID/W (uA/um)  gm/ID (1/V)  Cgs with overlap (fF/um)
=======  ============  ===========  ========================
0.45     2.8           18.4         0.60
0.50     6.3           14.5         0.68
0.55     12.2          11.9         0.75
0.60     21.1          10.1         0.80
=======  ============  ===========  ========================

We take about 11 uA/um, where gm/ID is near 12 per volt. That gives
W1 = 0.9 mA / 11.25 uA/um = 80 um and W2 = 1.7 mA / 10.6 uA/um = 160 um,
with gm1 near 11 mS and gm2 near 20 mS. Cgs2 is then about 0.75 fF/um times
160 um, or 120 fF. Fingers of 8 um keep both devices nearly square and the
poly is contacted at both ends, so gate resistance stays a few ohms.

The rppd sheet resistance is 260 Ohm per square with about 35 Ohm at each
head for a 1 um wide bar, so 1 um by 3.6 um gives 260 x 3.6 / 1.006 + 70,
about 1.0 kOhm. The MIM density is 1.5 fF/um2, so 26 um by 26 um gives
1.01 pF plus about 4 fF of edge. At 1.9 GHz Cc has 82 Ohm of reactance,
8% of Rf, and against Cgs2 it passes about 90% of the feedback to the gate
of M2.

Equation (7) of 'Frequency-Tunable Bandpass Filter Design Using Active
Inductor' (section 2) estimates L = Cgs2 (1 + R go1) / (gm1 gm2). With go1
near 1 mS (gds of M1 and its load) this is 120 fF x 2 / (11 mS x 20 mS),
about 1.1 nH. The equation drops Cgd and the overlap capacitance, and the
paper's equations are scored against simulation on a grid in a later
step.

Study at the starting sizes
---------------------------

``doc/studies/run gyrator_start.sp`` simulates the schematic netlist with
ideal bias at tt and 27 C. The bias currents, the servo that holds ``n2`` at
0.6 V and the 1.2 V ``vddf`` are ideal and belong to the study only.

==================  ==========
figure              value
==================  ==========
VGS1                0.514 V
VGS2                0.552 V
``n3``              1.066 V
L at 2.1 GHz        1.58 nH
Q at 2.1 GHz        6.9
==================  ==========

With L = 1.58 nH the tank resonates at 2.1 GHz with 3.6 pF of total
capacitance, which sets the scale of the Ca bank. The same deck at ss, 0 C
with wcs passives and the same currents puts ``n3`` at 1.215 V, above the
1.15 V that the servo can reach. These starting sizes therefore do not yet
have headroom at ss_0c with the tt currents. The sizer must settle this,
with the constant-gm bias current of that corner, before the whole block is
laid out.

Layout
------

``armgyrator layout gyrator`` writes ``build/layout/gyrator.tcl`` and runs
Magic on it with the kit's start-up file. The script draws M1, M2, Rf, Cc
and every via stack with the kit's Magic generators, and routes and labels
the cell itself. A KLayout pass then adds EXTBlock over the rppd, which
Magic does not write, and leaves ``build/gds/gyrator.gds``.

M1 and M2 sit side by side in one closed p+ guard ring. The ring is a
0.26 um contact strip in 0.40 um of p+ active under 0.36 um of Metal1, at
least 1 um from any device shape, and it carries the ``vss`` label. The
sources of M1 reach it through a Metal3 bar and a via stack. In each device
the drains and the sources are strapped on separate Metal3 bars across the
fingers. The sources of M2 rise to a Metal4 bar that runs to the gate of
M1, which forms ``out``. Rf and Cc sit above the ring, and ``n3`` runs on
Metal4 and TopMetal1 to the top plate of Cc.

Rf is drawn with ``bar 0``, because the default contact bar breaks CntB.h1,
and with no guard ring of its own. Cc is drawn without the generator's
guard option, which would turn it into a cap_rfcmim.

Placement
~~~~~~~~~

M1 and M2 are placed plainly, each as one multi-finger device, rather than
interdigitated or in a common centroid. They are not a matched pair. They
carry different currents, their sources sit on different nets, and the
inductance depends on the product gm1 gm2 and on Cgs2 rather than on any
difference between them, so a gradient across the pair shifts L and Q but
causes no offset. Interleaving the fingers would run ``n2``, ``out`` and
``vddf`` straps over both devices, which adds coupling from ``n2`` to
``out`` in parallel with Cgd and lengthens the ``out`` route. Mismatch in
the filter's centre frequency is scored later by the 30-sample mismatch
row.

Sign-off
--------

``signoff run signoff/bpf.toml`` runs the kit's full DRC deck, LVS with pins
and device sizes, and extraction on this cell. The guard ring is checked by
``make check-guard`` (``armgyrator/checks/guard_ring.py``). The cell has no
bench of its own yet, so no spec row is measured on it.
