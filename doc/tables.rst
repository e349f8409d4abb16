Device tables
=============

The sizer takes the small-signal quantities of the kit's lv transistors from
two committed tables, ``tables/sg13_lv_nmos.npz`` and
``tables/sg13_lv_pmos.npz``. ``armgyrator tables`` writes them with batch
ngspice, and ``armgyrator tables --check`` compares them with separate
operating points. The sizer enters a table either at a gm/ID or at a current
density. The quantities, their units and the PSP outputs that each one sums
are listed in the docstring of ``armgyrator/tables.py``.

Characterisation
----------------

Each table holds the quantities of one finger layout, 32 fingers of 8 um
(W = 256 um), at every length, bias and corner of the grid below, and an edge
term that gives five of them at other finger counts. The fingers are as wide
as those of the gyrator's devices because the kit's PSP model has a
narrow-width effect per finger, so that VGS at a given current depends on the
finger width. Currents, conductances and capacitances are given per um of
width, and vth as it is. For the pmos every voltage, current and conductance
is a magnitude.

=========  ================================================
axis       values
=========  ================================================
L          0.13, 0.18, 0.26, 0.5 and 1.0 um
VGS        0 to 1.2 V in 25 mV steps (49 points)
VDS        0.1 to 0.6 V in 0.1 V steps, 0.8, 1.0 and 1.2 V
VSB        0, 0.3 and 0.6 V
=========  ================================================

The VDS grid is dense up to 0.6 V so that it follows gds and Cgd near the
edge of saturation, where they change quickly with VDS.

The corners are the six of the specification followed by each process at
27 C, nine in this order.

=======  =======  ========  ========
corner   process  temp (C)  passives
=======  =======  ========  ========
tt_0c    tt       0         typ
tt_85c   tt       85        typ
ss_0c    ss       0         wcs
ss_85c   ss       85        wcs
ff_0c    ff       0         bcs
ff_85c   ff       85        bcs
tt_27c   tt       27        typ
ss_27c   ss       27        wcs
ff_27c   ff       27        bcs
=======  =======  ========  ========

Each corner is one deck and one run folder, with the kit's ``.spiceinit``
beside it, ``PDK=ihp-sg13g2`` and one thread. The deck loads its models once,
the cornerMOSlv section of its process with the cornerRES and cornerCAP
sections that the corner names. It holds both devices at all five lengths and
both finger counts, sweeps the gate with ``dc`` and steps VDS and VSB with
``alter``. It saves each PSP output once, although the overlaps enter two
quantities each. ``-j N`` runs N corners at a time and prints a line as each
one finishes. The tables are written only once every corner has run, so a
failed run leaves the committed files as they were. A subset of corners can
only be written into another folder with ``--into``.

Each table names its generator, the device, the geometry, the grid and the
corners with their model sections. It also carries the kit version. The kit
ships no version file, so the version is the latest heading of its
changelog with a digest of the lv MOS model files and the PSP model. A table
built on other models or for other corners than those asked for is refused.

Finger count
------------

The kit's outer gate fringe is a fixed capacitance per device, and for an even
finger count its area formula gives the two outer diffusions to the source.
Cgs, Cgd, Csb, Cdg and Csg per um therefore fall as 1/fingers, while every
other quantity per um does not depend on the count. The deck sweeps each
device at 32 fingers, which the tables hold as they are, and again at 8
fingers. For each of the five the table stores an edge array, ``edge_cgs``
and so on in F/um times fingers, from the difference of the two sweeps. At
n fingers the value per um is q + edge_q (1/n - 1/32).

An ngspice study of both devices at ss 85 C and tt 27 C from 2 to 64 fingers
found the five exactly linear in 1/fingers and the others constant, so that
2 and 64 fingers followed from 8 and 32 within 0.001%. The build refuses a
table in which any other quantity per um differs between the two sweeps by
more than one part in a million. For an odd count the kit's formula gives
the drain the same area as the source, which moves Cdb as well, so the
lookups take only an even count of at least 2.

Quantities
----------

The tables hold fourteen quantities. Besides id, gm, gds, gmb, vth and the
capacitances Cgs, Cgd, Cgb, Cdb and Csb, they keep four transcapacitances of
PSP's charge model, Cdg, Cds, Csg and Csd. Each capacitance Cxy is
-dQx/dVy per um, with the gate overlap added to Cgd and Cdg on the drain
side and to Cgs and Csg on the source side. In saturation Cdg is above Cgd,
since the drain charge follows the gate while the gate charge hardly follows
the drain.

PSP's own drain capacitance is Cdd = Cdg + Cds + Cdb. With the overlap and
the junction counted in both, the drain row Cdg + Cds + Cdb of the tables is
that Cdd. In saturation the intrinsic part of Cdd is nearly zero, so the row
is close to the overlap and the junction, which the tables carry in Cgd and
Cdb. The row itself is therefore not small against Cdg at short lengths. The
tests hold Cdg + Cds + Cdb to Cgd + Cdb within 5% of Cdg at L = 0.13 um,
VDS = 1.0 V in tt at 27 C. A sign error in Cds or a missing overlap in Cdg
or Cgd moves the row far outside that bound.

Lookup
------

``tables.load(device)`` reads a committed table for the project's corners on
the installed kit. ``Table.at(corner, l_um=, gm_id=, vds=, vsb=, fingers=)``
returns the quantities per um of width and the VGS that gives the asked
gm/ID. At each VDS and VSB node of the grid it finds that VGS on the
strong-inversion side of the gm/ID peak, on a monotone cubic (PCHIP) of
gm/ID against VGS.
``Table.at_density(corner, l_um=, id_per_um=, vds=, vsb=, fingers=)``
returns the same quantities, the VGS and the gm/ID at an asked ID/W, finding
the VGS on a PCHIP of log ID against VGS. The nodal model uses
``at_density``, since it knows the current and the width of each device.

Both lookups then interpolate each quantity across VDS and VSB with PCHIP,
taking logarithms of id, gm, gds and gmb, and add the edge terms of the asked
finger count. Without ``fingers`` they give the values at 32 fingers. L must
be one of the grid lengths. A VDS, VSB, gm/ID or ID/W outside the table is
refused, never extrapolated, and so is a finger count that is odd, below 2
or not a whole number. Deep in weak inversion gm and gmb of the pmos can be
zero or negative, so the curves of each node in ``at_density`` start above
the last VGS where id, gm, gds or gmb is not positive.

The tests hold both lookups to the node values on a grid node and to the
closed form of an EKV table, and ``at_density`` to ``at()`` entered at the
returned gm/ID. On the EKV table with known edge arrays they hold the five
edge quantities at 2 and 64 fingers to the 1/fingers law and the others to
their values at 32 fingers. A separate ``.op`` of each device at 32 fingers,
and of the nmos at 40 and the pmos at 6 fingers, must give its VGS within
2 mV and gm, gds, Cgs, Cgd, Csb and Cdg within 2%.

Second simulation
-----------------

At one bias point a device and corner, a separate ngspice ``.op`` of the
same device gives all fourteen quantities. The table is entered at the gm/ID
and the finger count of that ``.op``, and gm, gds, Cgs and Cgd must agree
within 2%. The tests hold the other ten to the same 2%. Csd misses that at
seven of the eighteen points, four of the nmos and three of the pmos,
because it lies below 0.3% of Cgs there and changes sign between corners.
These seven are kept in the tests as listed misses. The points lie off the
grid in VGS, VDS, VSB and finger count, where the gyrator's devices sit at
their starting sizes.

=============  ======  =======  =======  =======  =======
device         L (um)  VGS (V)  VDS (V)  VSB (V)  fingers
=============  ======  =======  =======  =======  =======
sg13_lv_nmos   0.13    0.552    0.686    0.514    20
sg13_lv_pmos   0.26    0.63     0.55     0        12
=============  ======  =======  =======  =======  =======

``armgyrator tables --check -j 4`` gave these differences of the table from
the ``.op``.

=============  =======  ========  ======  ======  ======  ======
device         fingers  corner    gm      gds     Cgs     Cgd
=============  =======  ========  ======  ======  ======  ======
sg13_lv_nmos   20       tt_0c     +0.05%  +0.10%  +0.03%  -0.00%
sg13_lv_nmos   20       tt_85c    +0.05%  +0.07%  +0.02%  -0.00%
sg13_lv_nmos   20       ss_0c     +0.15%  +0.24%  +0.05%  -0.00%
sg13_lv_nmos   20       ss_85c    +0.51%  +0.14%  +0.04%  -0.00%
sg13_lv_nmos   20       ff_0c     -0.01%  +0.02%  +0.00%  -0.01%
sg13_lv_nmos   20       ff_85c    +0.01%  +0.04%  +0.01%  -0.01%
sg13_lv_nmos   20       tt_27c    +0.03%  +0.09%  +0.02%  -0.00%
sg13_lv_nmos   20       ss_27c    +0.09%  +0.20%  +0.05%  -0.00%
sg13_lv_nmos   20       ff_27c    -0.00%  +0.03%  +0.00%  -0.01%
sg13_lv_pmos   12       tt_0c     +0.01%  -0.09%  -0.00%  -0.01%
sg13_lv_pmos   12       tt_85c    +0.01%  -0.10%  -0.00%  -0.02%
sg13_lv_pmos   12       ss_0c     +0.01%  -0.07%  -0.00%  -0.01%
sg13_lv_pmos   12       ss_85c    +0.01%  -0.10%  -0.00%  -0.01%
sg13_lv_pmos   12       ff_0c     +0.01%  -0.10%  -0.00%  -0.02%
sg13_lv_pmos   12       ff_85c    +0.01%  -0.10%  +0.00%  -0.02%
sg13_lv_pmos   12       tt_27c    +0.01%  -0.10%  -0.00%  -0.02%
sg13_lv_pmos   12       ss_27c    +0.01%  -0.08%  -0.00%  -0.01%
sg13_lv_pmos   12       ff_27c    +0.01%  -0.10%  -0.00%  -0.02%
=============  =======  ========  ======  ======  ======  ======

The tests run the same eighteen comparisons. CI also rebuilds the tt 27 C
tables and holds them to the committed ones within 0.1% in every entry.

Run time
--------

``armgyrator tables -j 2 --into /tmp/tables_time`` built all nine corners at
both finger counts in 10.4 s of wall time and 0.36 core-minutes on the
development machine. ngspice needs about 1.3 s a corner, and the Python that
reads the sweeps takes about as long. The rebuilt tables equalled the
committed ones in every entry. The nmos table takes 2.9 MB and the pmos
table 3.1 MB.

Limits
------

The probe ``doc/studies/table_probe.py`` enters both tables at 60 random
points with a fixed seed (L on the grid, VGS from 0.35 to 0.8 V, VDS from
0.2 to 1.1 V, VSB from 0 to 0.6 V, an even finger count from 2 to 64,
corners tt_27c, ss_0c and ff_85c) and compares each with its own ``.op``. We
ran it from the project root on the committed tables, and it gave these
errors of the table from the ``.op``.

========  ============  =======  ================
quantity  median error  largest  points beyond 2%
========  ============  =======  ================
gm        0.02%         0.64%    0
gds       0.04%         4.06%    1
Cgs       0.00%         0.15%    0
Cgd       0.01%         3.63%    1
Csb       0.10%         0.25%    0
Cdg       0.01%         0.37%    0
========  ============  =======  ================

One point lay beyond 2%, the pmos in ff_85c at L = 1 um, VGS = 0.49 V,
VDS = 0.22 V, VSB = 0.50 V and 52 fingers. It sits near the edge of
saturation between the grid lines at 0.2 and 0.3 V, where gds and Cgd still
change quickly with VDS. The two points near the knee in the tests, at
VDS = 0.47 V for the nmos and 0.45 V for the pmos, lie between the lines at
0.4 and 0.5 V and agree within 2%. The sizer should still take a device
biased this close to the edge of saturation from a direct simulation.

A single id, gm, gds or gmb that is not positive inside a node's VGS curve
makes ``at_density`` drop the whole curve below it, so that lookups below
that VGS are refused. In the committed tables the values that are not
positive all lie at the bottom of the pmos curves, at VGS of 75 mV or less.
The tests keep the case as a listed miss.

Csd is close to zero in saturation, so its relative error is large even
where its absolute error is negligible against Cgs.
