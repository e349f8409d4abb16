Gyrator cell
============

The gyrator is the active inductor at the centre of the filter. M1 is a
common-source NMOS with its gate on the tank node ``out`` and its drain on
``n2``. M2 is an NMOS follower with its source on ``out`` and its gate on
``n3``. The feedback resistor Rf (an rppd bar and an rsil bar) and the
coupling capacitor Cc (cap_cmim plates) run in series from ``n2`` to ``n3``. Cc breaks the DC path so that
``n2`` can sit near mid-supply while a servo drives ``n3`` through Rb. M1's
load, M2's sink, Rb and the servo live in other cells of the block
(``doc/bpf.rst``). The sizes come from the sizer's ``design/bpf.json``
(``doc/sizer.rst``) and are listed under Layout below.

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

Starting point
--------------

The first landing drew the cell at hand-calculated starting sizes, which
the sizer has since replaced. The calculation and its study stay here
because they show why the devices sit near weak inversion. No figure in
this section or the next is a pass mark.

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

Study at the starting point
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

``armgyrator layout gyrator`` takes the gyrator's sizes from
``design/bpf.json`` through ``armgyrator/cells.py``, writes
``build/layout/gyrator.tcl`` and runs Magic on it with the kit's start-up
file. The script draws M1, M2, the bars of Rf, the plates of Cc and every via
stack with the kit's Magic generators, and routes and labels the cell itself.
A KLayout pass then adds EXTBlock over each rppd bar, which Magic does not
write, and leaves ``build/gds/gyrator.gds``. Magic writes EXTBlock over rsil
itself, so the rsil bars need no such pass.

====  ======================================================
part  drawn
====  ======================================================
M1    176 um / 0.5 um, 22 fingers of 8 um
M2    128 um / 0.13 um, 16 fingers of 8 um
Rf    rppd 2 um by 2.44 um in series with rsil 1 um by
      20.545 um
Cc    three cap_cmim plates of 25.82 um by 25.82 um in
      parallel
====  ======================================================

M1 and M2 sit side by side in one closed p+ guard ring. The ring is a
0.26 um contact strip in 0.40 um of p+ active under 0.36 um of Metal1, at
least 1 um from any device shape, and it carries the ``vss`` label. The
sources of M1 reach it through a Metal3 bar and a via stack. In each device
the drains and the sources are strapped on separate Metal3 bars across the
fingers. The sources of M2 rise to a Metal4 bar that runs to the gate of
M1, which forms ``out``. The drains of M2 leave the ring on Metal3 as
``vddf``.

Rf stands above M1 as a column of bars, one for each bar of each segment in
the order of the design file. ``n2`` enters the bottom pad of the first bar
on Metal3, and a Metal2 jumper joins each bar's top pad to the next bar's
bottom pad. The plates of Cc stand in a row to the right of Rf. A Metal5
strip near their top edge joins Rf's top pad to every bottom plate as
``nfb``. A TopMetal1 bar near their bottom edge joins the top plates and
drops to Metal4 in the gap after the first plate, which is the first place
clear of the ring. From there ``n3`` runs on Metal4 to the gate of M2.

Rf is drawn with ``bar 0``, because the default contact bar breaks CntB.h1,
and with no guard ring of its own. Cc is drawn without the generator's
guard option, which would turn it into a cap_rfcmim. The generator stops
with a one-line reason on a resistor kind other than rppd or rsil, on
fingers under 1 um, whose strap bars would not fit, and on plates too short
for both the TopMetal1 bar and the Metal5 strip.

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
``make check-guard`` (``armgyrator/checks/guard_ring.py``). Two planted
faults prove that these checks catch what they are for.
``tests/faults/rf_short_lvs.patch`` shorts the whole of Rf from ``n2`` to
``nfb`` with Metal1, and ``tests/faults/guard_ring_deleted.patch`` leaves
the ring out. The cell has no bench of its own yet, so no spec row is
measured on it. With this cell's extracted layout in place of its schematic
and every other cell at schematic level, the block misses loaded Q, gain and
the top of the band at every corner, with the Q code at the top of the DAC
at every Ca code.

The results below come from ``signoff run signoff/bpf.toml --only drc,lvs``,
``make check-guard`` and ``signoff run signoff/bpf.toml --only faults`` on
the layout generator committed with this section.

====================  ==================================================
check                 result
====================  ==================================================
DRC                   no violation
LVS                   7 devices and 5 ports match, in the port order
                      ``out n2 n3 vddf vss``
guard ring            38 gates inside one ring of 34.56 um by 11.76 um
                      with 266 contacts, tied to ``vss``
cell size             99.18 um by 40.05 um, 3972 um2
rf_short_lvs          caught by LVS
guard_ring_deleted    caught by the guard-ring check
====================  ==================================================
