Device tables
=============

The sizer takes the small-signal quantities of the kit's lv transistors from
two committed tables, ``tables/sg13_lv_nmos.npz`` and
``tables/sg13_lv_pmos.npz``. ``armgyrator tables`` writes them with batch
ngspice, and ``armgyrator tables --check`` compares them with separate
operating points. The quantities, their units and the PSP outputs that each
one sums are listed in the docstring of ``armgyrator/tables.py``.

Characterisation
----------------

Each table holds one device geometry, four fingers of 4 um (W = 16 um), at
every length, bias and corner of the grid below. Currents, conductances and
capacitances are given per um of width, and vth as it is. The junction parts
of Cdb and Csb belong to this finger layout, since the kit's subcircuit
derives the drain and source areas from the finger count. For the pmos every
voltage, current and conductance is a magnitude.

=========  ============================================
axis       values
=========  ============================================
L          0.13, 0.18, 0.26, 0.5 and 1.0 um
VGS        0 to 1.2 V in 25 mV steps (49 points)
VDS        0.1, 0.3, 0.6, 0.9 and 1.2 V
VSB        0, 0.3 and 0.6 V
=========  ============================================

The corners are the six of the specification and tt at 27 C. Each corner
is one deck and one run folder, with the kit's ``.spiceinit`` beside it,
``PDK=ihp-sg13g2`` and one thread. The deck loads its models once, the
cornerMOSlv section of its process with the cornerRES and cornerCAP sections
that the corner names (typical where it names none). It holds both devices
at all five lengths, sweeps the gate with ``dc`` and steps VDS and VSB with
``alter``. ``-j N`` runs N corners at a time and prints a line as each one
finishes. The tables are written only once every corner has run, so a
failed run leaves the committed files as they were. A subset of corners can
only be written into another folder with ``--into``.

Each table names its generator, the device, the geometry, the grid and the
corners with their model sections. It also carries the kit version. The kit
ships no version file, so the version is the latest heading of its
changelog with a digest of the lv MOS model files and the PSP model. A table
built on other models or for other corners than those asked for is refused.

Lookup in gm/ID
---------------

``tables.load(device)`` reads a committed table for the project's corners on
the installed kit, and ``Table.at(corner, l_um=, gm_id=, vds=, vsb=)``
returns the quantities per um of width and the VGS that gives the asked
gm/ID. At each VDS and VSB node of the grid the lookup finds that VGS on the
strong-inversion side of the gm/ID peak, on a monotone cubic (PCHIP) of
gm/ID against VGS. It then interpolates each quantity across VDS and VSB
with PCHIP, taking logarithms of id, gm, gds and gmb. L must be one of the
grid lengths. A VDS, VSB or gm/ID outside the table is refused, never
extrapolated.

Second simulation
-----------------

At one bias point a device and corner, a separate ngspice ``.op`` of the
same device gives all ten quantities. The table is entered at the gm/ID of
that ``.op``, and gm, gds, Cgs and Cgd must agree within 2%. The tests hold
the other six to the same 2%. The points lie off the grid in VGS, VDS and
VSB, where the gyrator's devices sit at their starting sizes.

=============  ======  =======  =======  ========
device         L (um)  VGS (V)  VDS (V)  VSB (V)
=============  ======  =======  =======  ========
sg13_lv_nmos   0.13    0.552    0.686    0.514
sg13_lv_pmos   0.26    0.63     0.55     0
=============  ======  =======  =======  ========

``armgyrator tables --check -j 2`` gave these differences of the table from
the ``.op``.

=============  ========  ======  ======  ======  ======
device         corner    gm      gds     Cgs     Cgd
=============  ========  ======  ======  ======  ======
sg13_lv_nmos   tt_0c     +1.16%  +0.22%  +0.09%  -0.02%
sg13_lv_nmos   tt_85c    +0.54%  +0.02%  +0.07%  -0.05%
sg13_lv_nmos   ss_0c     -0.81%  +0.17%  +0.03%  +0.00%
sg13_lv_nmos   ss_85c    +0.04%  +0.14%  +0.06%  -0.02%
sg13_lv_nmos   ff_0c     +0.28%  -0.14%  -0.00%  -0.05%
sg13_lv_nmos   ff_85c    +0.63%  -0.39%  -0.00%  -0.10%
sg13_lv_nmos   tt_27c    +0.95%  +0.18%  +0.09%  -0.03%
sg13_lv_pmos   tt_0c     -0.06%  +0.61%  +0.07%  +0.30%
sg13_lv_pmos   tt_85c    -0.12%  +1.16%  +0.02%  +0.47%
sg13_lv_pmos   ss_0c     -0.02%  +0.20%  +0.07%  +0.15%
sg13_lv_pmos   ss_85c    -0.08%  +0.83%  +0.05%  +0.33%
sg13_lv_pmos   ff_0c     -0.11%  +1.02%  +0.05%  +0.47%
sg13_lv_pmos   ff_85c    -0.15%  +1.26%  -0.04%  +0.59%
sg13_lv_pmos   tt_27c    -0.08%  +0.80%  +0.06%  +0.36%
=============  ========  ======  ======  ======  ======

The tests run the same fourteen comparisons. CI also rebuilds the tt 27 C
tables and holds them to the committed ones within 0.1% in every entry.

Run time
--------

``armgyrator tables -j 2`` built all seven corners in 2.6 s of wall time
and 0.09 core-minutes on the development machine. The Python that reads the
sweeps takes about as long as ngspice, which needs about 0.3 s a corner.

Limits
------

Near the edge of saturation the VDS grid is too coarse for gds and Cgd.
The probe ``doc/studies/table_probe.py`` enters both tables at 60 random
points with a fixed seed (L on the grid, VGS from 0.35 to 0.8 V, VDS from
0.2 to 1.1 V, VSB from 0 to 0.6 V) and compares each with its own ``.op``.
The median error was 0.11% for gm, 0.34% for gds, 0.02% for Cgs and 0.14%
for Cgd. gds lay beyond 2% at 12 points (up to 18%), Cgd at 9 (up to 29%)
and gm at 3 (up to 5.4%). Every one of these points had VDS below 0.48 V,
near or below VDSsat, where the grid has lines only at 0.1, 0.3 and 0.6 V. Two of them
are kept in the tests as listed misses. The sizer must therefore keep its
devices well inside saturation, or take such a device from a direct
simulation.
