Filter block bpf
================

The block ``bpf`` is the tunable second-order bandpass filter of the paper's
Fig. 4, built around the active inductor. The tank node ``out`` carries the
gyrator, the Ca bank and the 50 fF load, and the input reaches it through
the Rx ladder and Cin. M2's drain and M1's load run from the regulated rail
``vddf``. A constant-gm bias sets both branch currents, the Q DAC scales the
reference of M1's load, and a slow servo holds ``n2`` at its reference by
driving ``n3`` through Rb. Every cell is rendered by ``armgyrator netlist
bpf`` from the sizer's ``design/bpf.json`` (``armgyrator/cells.py`` and the
templates in ``armgyrator/templates/cells/``), so the netlists in
``netlist/`` are generated files. Only the gyrator is laid out so far.

Ports
-----

=============  =========  ==================================================
port           direction  meaning
=============  =========  ==================================================
``in``         input      RF input, at 0 V DC through the Rx ladder's tie
``out``        output     tank node, about 0.36 V DC at tt and 27 C
``ca0..ca2``   input      Ca code, 1.2 V logic, ``ca2`` the MSB
``q0..q5``     input      Q code of the current DAC, ``q5`` the MSB
``rx0..rx4``   input      Rx code, ``rx4`` the MSB
``vdd``        supply     1.2 V, from 1.08 V to 1.32 V
``vss``        supply     ground
=============  =========  ==================================================

With every code input low the block is in its most damped state. The Q DAC
then gives its least current, and every Rx step's switch is on, which gives
the smallest Rx.

Cells
-----

=============  ==============================================================
cell           contents
=============  ==============================================================
``gyrator``    M1 (176 um by 0.5 um), M2 (128 um by 0.13 um), Rf as an rppd
               bar and an rsil bar in series (500 ohm, 30% rsil), Cc of three
               cmim plates
``ca_bank``    a fixed cmim plate on ``out`` and three units of one, one and
               two plates, each switched to ``vss`` by an NMOS and held by an
               rhigh bar while off
``rx_ladder``  the shunted rppd ladder from ``in`` to Cin, tied to ``vss`` by
               rhigh, with an NMOS switch in each step and an inverter on its
               gate
``q_dac``      NMOS sinks of one LSB in the reference of M1's load mirror, a
               base sink for code 0 and binary bits, mirrored from a diode fed
               with 10 uA
``bias``       the beta multiplier and the VGS/R cell of the rail's
               reference with their start-up, the mirrors of their PMOS gates,
               M2's sink and its diode, and M1's load with its diode and
               bypass on ``vddf``
``servo``      a two-stage integrator on ``vdd`` with Rb to ``n3``
``regulator``  the pass device, the OTA, the gate capacitor, the decap, the
               reference's sum bar and the divider of ``vddf``
``bpf``        one instance of each
=============  ==============================================================

The nets between the cells are ``n2``, ``n3`` and ``vddf`` of the tank,
``lgate`` (the gate of M1's load mirror, which the Q DAC sinks), ``qref``
(the DAC's reference current), ``vref`` (the summed reference currents into
the sum bar), ``ireg`` (the OTA's tail reference), ``pb`` (the beta
multiplier's PMOS gate, which biases the servo) and ``n2ref`` (the servo's
reference from the divider).

Regulator and reference
-----------------------

The beta multiplier (Ma, Mb of four times Ma, Rp of rppd) gives the
constant-gm current, about 5.1 uA at tt and 27 C. The VGS/R cell (Mc, the
follower Md, Rc) gives the CTAT current. PMOS mirrors on ``vdd`` put both
into the sum bar at the design's CTAT share of 0.42, which sets ``vref`` at
0.6045 V at tt and 27 C. The OTA compares ``vref`` with ``vddf`` divided by
0.65 and drives the 1024 um pass device, whose gate carries 50 pF to ``vdd``.
The decap is 100 pF of cmim plates with no series resistor. The divider
(rhigh, 120 kohm) also has a tap at 0.5 V over the rail's level, which is
``n2ref``. The start-up node pulls both PMOS diodes into their cells until
both carry current.

The sizer trims the sum bar once at 27 C in steps of 0.5%, because the CTAT
current carries the process's VGS. The block has no code input for that
trim yet, so the sum bar is drawn at its tt value, and ``vddf`` at ss and
ff sits away from the design's level (table below).

Q DAC
-----

One LSB is 1% of I1 at the mirror's ratio of 12, which is 0.49 uA into the
load's diode at tt and 27 C. The base sink carries 70.6 LSB (the DAC's factor
0.706 at code 0) and bit k carries 2^k unit sinks, each with its own switch
in its source, so that every switch sits on a DC node at ground. The units
are 2 um by 4 um. At 1 um their drains, at ``lgate``, sat 90 mV above the
diode's, and the DIBL put 10% more current in each unit; at 4 um the DAC
gives 4.5% more than its design current at code 63 (tt, 27 C).

Servo
-----

The servo's PMOS pair runs on 40 nA from a mirror of ``pb``, so its gm
follows the constant-gm current. The Miller capacitor of 30 plates sets the
unity gain, which must lie between the 2000 Hz that settling needs and the
damping limit of the Cc loop, 2445 Hz at ss_0c, where Rb Cc is largest. The
study ``doc/studies/servo_unity.py`` measures the servo's gain in the whole
block on the netlists committed with this page.

======  ===============
corner  unity gain (Hz)
======  ===============
tt_0c   2985
tt_85c  2948
ss_0c   2058
ss_85c  2108
ff_0c   4653
ff_85c  4284
======  ===============

The sizer gives the damping limit at ss_0c only, so the higher figures at
ff are not held to a limit here. ``tests/test_benches.py`` holds the figure
at ss_0c between the two limits and against gm / (2 pi Cm) from the sense
device's gm and the Miller plates at the corner, within 15%.

Op and line at schematic level
------------------------------

The op bench (``benches/op.sp``) prints the supply current at the largest Q
code with the servo's error, ``vddf`` and the DAC's current. The line bench
(``benches/line.sp``) sweeps ``vdd`` from 1.08 V to 1.32 V and prints how
far ``vddf`` moves, held by our own row ``vddf_line`` at 2.5 mV. The
figures come from ``signoff sim signoff/bpf.toml op --schematic`` and
``signoff sim signoff/bpf.toml line --schematic`` on the netlists
committed with this page. ``design`` is the sizer's ``vddf`` at the corner and 1.2 V.

=======  ========  ========  ========  ==========  ===========  ======  =======
corner   idd (mA)  I1 (mA)   DAC (uA)  servo (mV)  vddf (V)     design  line mV
=======  ========  ========  ========  ==========  ===========  ======  =======
tt_0c    2.597     0.725     61.9      0.27        0.9154       0.9169  55.8
tt_85c   3.474     0.985     83.9      0.46        0.9494       0.9493  60.9
ss_0c    2.223     0.616     52.6      0.21        0.9601       0.9152  59.4
ss_85c   3.004     0.849     72.3      0.34        0.9972       0.9482  65.0
ff_0c    3.035     0.853     72.8      0.38        0.8701       0.9186  52.5
ff_85c   4.031     1.144     97.5      1.30        0.8975       0.9473  57.3
=======  ========  ========  ========  ==========  ===========  ======  =======

At tt, ``vddf`` moves by +0.400 mV/K from 0 C to 85 C against the design's
+0.381 mV/K. The supply current misses its limit of 4 mA at ff_85c by
0.03 mA, and the line row misses at every corner. Both stay open on
``signoff/pending``.

The line figure is set by the reference, not by the loop. From 1.08 V to
1.32 V the beta multiplier's current rises by 8.4% at tt and 27 C, because
Mb's drain follows ``vdd`` and its DIBL moves the 60 mV across Rp, and the
mirrors' own output conductance adds about 1.5%. At tt and 27 C the OTA's error
between ``vref`` and the divided ``vddf`` changes by only 0.9 mV over the
sweep.
The study ``doc/studies/reference_line.py`` tried three other ways of
drawing the reference:

==========================================  ==============  ===============
reference                                   line (mV)       ``vddf`` (V)
==========================================  ==============  ===============
as drawn                                    52.5 to 65.0    0.870 to 0.997
outputs cascoded                            42.6 to 56.0    0.827 to 0.969
beta multiplier and outputs cascoded        5.2 to 8.9      0.708 to 0.862
beta multiplier on ``vddf``, CTAT on vdd    3.3 to 8.6      0.743 to 0.846
==========================================  ==============  ===============

The last run at ss_85c met a singular matrix and gave no figure. None of
the three meets 2.5 mV, and each moves the rail far below the design's
level, because the sizer's model of the reference holds Mb at the VDS of an
uncascoded cell on ``vdd``. A reference that meets the row has to be
designed in the sizer's model with its cascodes and supply, and the VGS/R
cell's own sensitivity of about 0.4% has to come down as well.

Start-up
--------

A copy of the block with the start-up devices removed still reaches its
working point in ngspice's operating point, from a ``.nodeset`` of the
off state and with source stepping alone, so the op bench cannot show a
missing start-up. ``tests/test_benches.py`` keeps that case as a listed
miss, and the supply-ramp bench is the witness that remains to be built.

Time
----

Each bench runs the six corners in a few seconds. In ``signoff sim`` the op
bench took 6.2 s and the line bench 10.4 s of processor time (user and
system), 0.10 and 0.17 core-minutes.
