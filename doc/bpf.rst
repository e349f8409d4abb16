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
               M2's sink with its diode and a bypass on its gate, and M1's
               load with its diode and bypass on ``vddf``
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
``n2ref``. The divider hangs from the regulator's own input ``sense``, a
Kelvin sense of the rail, which ``bpf`` ties to ``vddf``. The loops bench
breaks the regulator's loop there. The instance lines of ``bpf`` and of the
loops bench come from one macro (``armgyrator/templates/cells/block.j2``),
so the bench cannot drift from the block. The start-up node pulls both PMOS diodes into their cells until
both carry current.

The sizer trims the sum bar once at 27 C in steps of 0.5%, because the CTAT
current carries the process's VGS. The block has no code input for that
trim yet, so the sum bar is drawn at its tt value, and ``vddf`` at ss and
ff sits away from the design's level (table below).

Q DAC
-----

One LSB is 1% of I1 at the mirror's ratio of 12, which is 0.49 uA into the
load's diode at tt and 27 C. The base sink carries 70.6 LSB (the DAC's factor
0.706 at code 0). Bit k carries 2^k unit sinks whose sources meet at one
node, and 2^k switches take that node to ground, so that every switch sits on
a DC node at ground. The units are 2 um by 4 um. At 1 um their drains, at
``lgate``, sat 90 mV above the diode's, and the DIBL put 10% more current in
each unit; at 4 um the DAC gives 4.5% more than its design current at code 63
(tt, 27 C).

In the netlist each bit is one unit and one switch of the kit's
``sg13_lv_nmos`` with m=2^k, which the model simulates as 2^k devices in
parallel. The repeated units and switches were 126 of the block's 184
transistors, and device evaluation takes most of each operating point, so
with one instance a bit the ac bench at tt_0c runs in 25 s instead of 46 s.
It picks the same codes, with centre frequencies within 5e-8 and loaded Q
within 5e-6 of the drawing with separate units. The model divides the
threshold and mobility mismatch of an instance by sqrt(m W L), as for 2^k
separate units, but draws the width and length mismatch once per instance,
so for those two terms a bit spreads by sqrt(2^k) times more than separate
units would. The mismatch runs therefore err towards a wider DAC. Our rule
against m= covers our own subcircuits, not the kit's device.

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

Sink bypass
-----------

M2's sink mirrors a one-finger diode, and its gate carries the same 10 pF
of cmim plates to ``vss`` as the load mirror's gate carries to ``vddf``.
Without them the gate followed ``out`` through the sink's Cgd, and the
sink's gm then read as loss at ``out``. In the ac bench's search at tt and
27 C, g with ``in`` open came out 0.06 higher at every Ca code, and every Q
code ran into the top of the DAC. The sizer's check holds that gate at an
ideal source, so it did not show this.

Trim
----

The ac bench (``benches/ac.sp``) trims each die as a tester would, once at
27 C and 1.2 V, and then holds the codes. It is generated by ``armgyrator
bench ac`` from ``design/bpf.json``, which gives it the one aim of g for
each Ca code and the typical die's Q and Rx codes as starting points. The
deck reads the corner's temperature and supply from an operating point,
sets 27 C with ``option temp`` and 1.2 V with ``alter``, and changes every
code with ``alter`` on the code sources, so it never resets.

1. For each Ca code it searches the Q code on signed g, taken from Re(Y)
   at ``out`` with a 1 A probe and ``in`` tied to ``vss`` through 1 Gohm.
   g falls as the code adds current. The search starts from the table's
   code, moved by the offset that the previous Ca code found, strides out
   until the aim is bracketed and then bisects. It keeps the code whose g
   lies nearest the aim.
2. It sets a Q ceiling for each Ca code from the centre frequencies just
   found, so that the code's band still meets its neighbours' bands. The
   ceiling is the mean of two adjacent centre frequencies over their
   difference, taken at the further neighbour, since the band must reach
   both.
3. For each Ca code it searches the Rx code from 50 ohm on a window of 15%
   about the centre frequency. Loaded Q rises with the code, while the gain
   and the room under the ceiling fall. The search brackets and bisects the
   code where the margins of Q over 10 and of gain over -3 dB (in steps of
   3 dB) meet, and keeps the code of the largest worst margin. A peak whose
   unwrapped phase lies beyond 90 degrees comes from a tank with net gain.
   Such a code is rejected, and only a smaller Rx code is tried after it.
4. It restores the corner's temperature and supply and, with the codes
   held, sweeps every Ca code from 0.5 to 10 GHz and again in steps of
   0.25% over 20% each side of the peak. A parabola through the peak
   sample and its neighbours gives fc, and the band edges come from the
   fine sweep, or from the whole one where they lie outside it.
5. With the codes still held at the corner's temperature, it alters
   ``vdd`` to 1.08 V, to the corner's supply and to 1.32 V, and the code
   inputs follow the supply. At each point it reads g with ``in`` open at
   every Ca code, as the search does, and prints it as ``g_open``. At
   1.08 V and 1.32 V it also sweeps the fine window about the corner's fc
   from 50 ohm and prints ``q_loaded_supply`` and ``gain_supply``, with the
   codes that it holds.

Every search sweep also records the temperature and supply at which its
operating point was found. Two behavioural sources that are linear in a
unit AC source carry both values into each sweep. The largest departure
from 27 C and 1.2 V is printed as ``trim_temp_c`` and ``trim_vdd``, which
our rows ``trim_temp`` and ``trim_vdd`` hold at exactly 27 C and 1.2 V.
A reset during the search would rebuild the circuit at the corner, and the
fault ``trim_reset`` plants one to show that the row catches it.

Where a code has no -3 dB band, or its peak lies near 180 degrees, the
deck prints a loaded Q of 0, so that the row fails and the run is not
voided. Such a code counts as 1.9 GHz or 2.3 GHz outside the band in the
in-band figures. The measures that find no crossing in such a sweep are
listed in the bench's ``may_fail``.

AC figures at schematic level
-----------------------------

These figures come from ``signoff sim signoff/bpf.toml ac --schematic`` on
the netlists and deck committed with this page. The search takes 65 to 69
sweeps for the eight Ca codes at each process. Its time is given under
Time below.

=======  ==========  ===========  ==============  ==============  ==========  ===============
corner   fc lowest   fc highest   inband 1.9 GHz  inband 2.3 GHz  least Q     gain (dB)
=======  ==========  ===========  ==============  ==============  ==========  ===============
tt_0c    1.611       2.313        56.8            87.9            10.50       -2.81 to -0.29
tt_85c   1.636       2.320        29.1            71.7            11.54       -2.43 to 0.18
ss_0c    1.439       2.104        59.7            -92.0           10.40       -2.75 to -0.31
ss_85c   1.466       2.114        30.5            -96.1           12.13       -2.07 to 0.50
ff_0c    1.835       2.558        74.1            51.0            11.62       -2.57 to -0.17
ff_85c   1.849       2.549        61.6            53.7            11.63       -2.90 to -0.55
=======  ==========  ===========  ==============  ==============  ==========  ===============

Frequencies are in GHz and in-band depths in MHz. The top of the band
misses 2.3 GHz at ss by about 0.2 GHz, and with it the in-band row at
2.3 GHz, both open on ``signoff/pending``. The other rows hold at all six
corners, and the rows ``trim_temp`` and ``trim_vdd`` read 27 C and 1.2 V.
These figures hold at schematic level only, and with the gyrator's
extracted layout in place of its schematic the block misses loaded Q, gain
and the top of the band at every corner.

The codes chosen at 27 C are the same at both temperatures of a process.
The Q code runs into the top of the DAC (63) from Ca code 4 up at every
process, so g there stays above its aim and the Rx code makes up for it.
The sizer's trim table asked for 22 to 55, and ``tests/test_ac_bench.py``
lists the 23 of 24 codes that lie more than two codes from it.

The table below gives each Ca code beside the sizer's check in ngspice at
the same corner and 1.2 V (``design/bpf.check.csv``). The check trims with
its own codes on a tank core with an ideal rail, reference and sink gate,
so its Q and Rx codes differ from the block's.

=======  ==  ===  ===  =====  =====  =====  ===  ===  =====  =====  =====
corner   Ca  Q    Rx   fc     Q      gain   Q    Rx   fc     Q      gain
                       block  block  block  chk  chk  check  check  check
=======  ==  ===  ===  =====  =====  =====  ===  ===  =====  =====  =====
tt_0c    0   62   22   2.313  11.10  -0.29  33   30   2.261  12.51  -2.07
tt_0c    1   58   19   2.147  10.88  -0.34  33   30   2.112  13.64  -2.01
tt_0c    2   58   20   2.018  11.91  -0.66  34   28   1.984  14.36  -1.85
tt_0c    3   61   14   1.927  11.09  -0.36  37   24   1.894  14.58  -1.45
tt_0c    4   63   14   1.801  11.28  -1.01  45   22   1.797  15.09  -1.45
tt_0c    5   63   23   1.742  12.70  -2.25  51   20   1.746  15.78  -1.33
tt_0c    6   63   19   1.670  11.59  -2.64  60   16   1.710  16.30  -1.07
tt_0c    7   63   14   1.611  10.50  -2.81  63   12   1.665  14.68  -1.53
tt_85c   0   62   22   2.320  12.36  0.16   33   30   2.206  13.86  -1.34
tt_85c   1   58   19   2.160  12.21  0.18   33   30   2.065  14.90  -1.41
tt_85c   2   58   20   2.035  13.44  -0.07  34   28   1.944  15.15  -1.45
tt_85c   3   61   14   1.947  12.47  0.18   37   24   1.857  15.06  -1.28
tt_85c   4   63   14   1.823  12.62  -0.50  45   22   1.763  14.95  -1.60
tt_85c   5   63   23   1.765  14.25  -1.68  51   20   1.714  15.20  -1.74
tt_85c   6   63   19   1.694  12.86  -2.17  60   16   1.679  15.08  -1.80
tt_85c   7   63   14   1.636  11.54  -2.43  63   12   1.634  13.46  -2.34
ss_0c    0   56   21   2.104  10.40  -0.31  34   30   2.075  12.49  -1.92
ss_0c    1   52   18   1.930  10.43  -0.46  34   30   1.922  13.68  -1.92
ss_0c    2   52   19   1.812  11.13  -0.65  36   28   1.800  14.52  -1.70
ss_0c    3   55   16   1.714  11.54  -0.67  39   24   1.710  14.52  -1.47
ss_0c    4   63   13   1.616  11.55  -0.67  48   20   1.614  14.84  -1.36
ss_0c    5   63   22   1.555  13.19  -1.96  57   18   1.577  15.34  -1.24
ss_0c    6   63   19   1.491  11.98  -2.47  63   16   1.531  15.52  -1.53
ss_0c    7   63   15   1.439  10.73  -2.75  63   8    1.477  13.13  -2.02
ss_85c   0   56   21   2.114  12.13  0.50   34   30   2.024  13.65  -1.30
ss_85c   1   52   18   1.947  12.20  0.39   34   30   1.880  14.63  -1.44
ss_85c   2   52   19   1.833  13.12  0.28   36   28   1.763  15.14  -1.46
ss_85c   3   55   16   1.737  13.58  0.25   39   24   1.677  14.78  -1.42
ss_85c   4   63   13   1.641  13.51  0.21   48   20   1.585  14.42  -1.68
ss_85c   5   63   22   1.580  15.56  -1.00  57   18   1.549  14.66  -1.78
ss_85c   6   63   19   1.518  13.88  -1.65  63   16   1.504  14.23  -2.32
ss_85c   7   63   15   1.466  12.25  -2.07  63   8    1.451  12.16  -2.79
ff_0c    0   61   23   2.558  11.62  -0.17  28   30   2.460  12.99  -1.87
ff_0c    1   58   21   2.390  11.90  -0.24  27   30   2.310  13.78  -1.95
ff_0c    2   58   20   2.258  12.51  -0.38  28   28   2.184  14.56  -1.68
ff_0c    3   60   17   2.162  12.36  -0.32  30   24   2.089  14.76  -1.30
ff_0c    4   63   14   2.038  11.86  -0.64  35   24   1.978  15.93  -1.44
ff_0c    5   63   24   1.970  14.04  -2.05  40   20   1.928  15.72  -1.15
ff_0c    6   63   20   1.899  12.67  -2.30  46   16   1.884  16.24  -0.89
ff_0c    7   63   16   1.835  11.81  -2.57  54   16   1.857  17.25  -0.84
ff_85c   0   61   23   2.549  11.63  -0.56  28   30   2.400  14.04  -1.31
ff_85c   1   58   21   2.389  12.03  -0.55  27   30   2.257  14.71  -1.51
ff_85c   2   58   20   2.262  12.67  -0.66  28   28   2.138  15.29  -1.39
ff_85c   3   60   17   2.169  12.50  -0.60  30   24   2.048  15.02  -1.20
ff_85c   4   63   14   2.048  11.98  -0.94  35   24   1.940  15.79  -1.61
ff_85c   5   63   24   1.981  14.03  -2.40  40   20   1.893  15.27  -1.53
ff_85c   6   63   20   1.912  12.69  -2.64  46   16   1.849  15.07  -1.55
ff_85c   7   63   16   1.849  11.82  -2.90  54   16   1.821  15.55  -1.81
=======  ==  ===  ===  =====  =====  =====  ===  ===  =====  =====  =====

Supply points at schematic level
--------------------------------

Our rows hold loaded Q at 10 or more and gain within 3 dB at 1.08 V and
1.32 V, and g with ``in`` open between +0.005 and +0.029 at 1.08 V, 1.2 V
and 1.32 V, all with the trim of 27 C and 1.2 V held. The figures below
come from ``signoff sim signoff/bpf.toml ac --schematic`` on the netlists
and deck committed with this page. Each range runs over the eight Ca codes,
and the count in brackets is of the values outside the row.

=======  =========================  =========================  =========================  ======================  =====================
corner   g_open at 1.08 V           g_open at 1.2 V            g_open at 1.32 V           Q, gain at 1.08 V       Q, gain at 1.32 V
=======  =========================  =========================  =========================  ======================  =====================
tt_0c    +0.0359 to +0.0554 (8)     +0.0200 to +0.0395 (3)     +0.0067 to +0.0262         8.86 (7), -4.00 (3)     12.41, -1.61 to 1.08
tt_85c   +0.0292 to +0.0489 (8)     +0.0140 to +0.0336 (1)     +0.0013 to +0.0208 (4)     9.69 (1), -3.71 (3)     13.75, -1.12 to 1.68
ss_0c    +0.0378 to +0.0542 (8)     +0.0200 to +0.0369 (2)     +0.0052 to +0.0226         8.52 (7), -4.06 (3)     12.72, -1.40 to 1.12
ss_85c   +0.0271 to +0.0448 (3)     +0.0110 to +0.0284         -0.0026 to +0.0148 (6)     9.88 (2), -3.53 (2)     14.96, -0.56 to 2.05
ff_0c    +0.0335 to +0.0499 (8)     +0.0189 to +0.0353 (2)     +0.0066 to +0.0230         9.73 (4), -3.78 (3)     13.89, -1.31 to 1.13
ff_85c   +0.0351 to +0.0518 (8)     +0.0208 to +0.0372 (2)     +0.0086 to +0.0248         9.83 (2), -4.14 (3)     13.80, -1.63 to 0.81
=======  =========================  =========================  =========================  ======================  =====================

The Q and gain columns give the least loaded Q and the least gain in dB.
g falls by 0.11 to 0.14 for each volt of ``vdd`` at every code, because the
rail follows the supply (``vddf_line``). At 1.08 V the tank is too damped,
so loaded Q and gain miss at 23 and 17 of 96 values, and at 1.32 V g
reaches -0.0026 at ss_85c, Ca code 3, a tank that oscillates with ``in``
open while the rows of loaded Q and gain still hold there. At 1.2 V the
values that lie above the window belong to Ca codes 5 to 7, whose Q codes
sit at the top of the DAC. All three rows stay open on ``signoff/pending``.

Two readings back the g figure. On the ideal tank of the tests it matches
the tank's own g within 5%, and a tank at 0.0001 past either end of the
window reads outside it in both directions of its supply
(``tests/test_ac_bench.py``). On the block at tt, 27 C and Ca code 0, 1 / Q
of the half-power band of the impedance at ``out`` with ``in`` open agrees
with ``g_open`` within 2%. The estimate (1 - G cos phi) / Q from the
driven transfer reads about a third of ``g_open`` there (0.0064 against
0.0200 at tt_0c), because it gives the tank without its input branch. The
admittance at ``out`` with ``in`` grounded, less the branch's short-circuit
admittance, gives the same 0.0064. With ``in`` open, the branch from
``out`` through Cin and the Rx ladder to the capacitance at ``in`` adds
about 0.014 of loss, and ``g_open`` holds it. The test that holds
``g_open`` to the estimate stays a listed miss, and a second test holds the
tank without its branch to it.

Mismatch at schematic level
---------------------------

The mc bench (``benches/mc.sp``) trims each mismatch sample as a tester
would, at 27 C and 1.2 V, but only at the middle Ca code 4. It finds the Q
codes of Ca codes 3 and 4 and 5, so that code 4 gets the same Q ceiling as
in the ac bench, and then the Rx code of code 4 alone. With the codes held
at the corner it prints fc, loaded Q, gain, g with ``in`` open and the
distance of ``vddf`` from the design's level at the run's temperature.
signoff runs the 30 samples at tt_0c, its first typical corner. The mc
bench is generated by ``armgyrator bench mc`` from the same template
macros as the ac bench.

The figures below come from ``signoff sim signoff/bpf.toml mc --schematic
--samples 30`` on commit 2b195d2, which took 2.8 core-minutes.

==============  =================  ==========  ==============
figure          30 samples         row         outside
==============  =================  ==========  ==============
fc (GHz)        1.7587 to 1.8185   stretch     sigma/mean 1.06% against 1%
loaded Q        10.71 to 12.13     10 or more  none
gain (dB)       -2.20 to -0.36     within 3    none
g_open          0.0188 to 0.0339   0.005 to    7
                                   0.029
vddf (mV)       -30.6 to +28.1     within 15   9
==============  =================  ==========  ==============

23 of the 30 samples take Q code 63, the top of the DAC, and all seven
samples whose g lies above the window are among them, so the DAC's range
does not cover the mismatch of g (finding R31). ``vddf`` spreads with a
sigma of 13.3 mV, while the nominal die sits 1.5 mV below the design's
level, and the block has no trim of the rail's level (finding R29). On
sample 1 the mc bench picks the same Q and Rx codes at Ca code 4 as the ac
bench, and on the nominal die its fc lies within 0.2% of the ac bench's
(``tests/test_mc_bench.py``).

The kit's mismatch sections draw each device of the block. One sample's
draw depends on the order of the instances in the netlist, so the samples
of this table differ from those of an earlier draw with the Q DAC's units
drawn one by one and without the Q ceiling, which read 10 of 30 outside in
``vddf`` and 8 in g.

Crossings
---------

The specification's corners tie the passives to the transistors. We ran
six more corners once, outside CI, with ``signoff sim
doc/studies/crossings.toml ac --schematic`` and the same for ``line``, on
commit 2b195d2. Four cross the passives against the transistors (ss with bcs
resistors and capacitors, ff with wcs) at 0 C and 85 C and 1.2 V, and two
put ss with wcs passives at 0 C and ff with bcs passives at 85 C on a
1.08 V supply. At each the ac bench trims at 27 C and 1.2 V and holds the
codes. The ac run took 4.9 core-minutes over these six corners and the
typical corner tt_27c that the configuration needs.

===========  =========  ==========  ===========  ===========  =======  ===============
corner       fc lowest  fc highest  inband 1.9   inband 2.3   least Q  gain (dB)
===========  =========  ==========  ===========  ===========  =======  ===============
ss_bcs_0c    1.764      2.500       76.2         60.2         10.66    -2.91 to -0.58
ss_bcs_85c   1.794      2.510       40.4         31.4         11.91    -2.36 to 0.23
ff_wcs_0c    1.492      2.125       33.5         -73.0        10.77    -2.39 to -0.35
ff_wcs_85c   1.508      2.122       25.8         -79.7        11.15    -2.55 to -0.40
ss_0c_1v08   1.388      2.038       81.6         -137.8       8.52     -4.06 to -1.67
ff_85c_1v08  1.804      2.493       56.7         76.7         9.83     -4.14 to -1.77
===========  =========  ==========  ===========  ===========  =======  ===============

With the codes held, the same runs give the following at the ends of the
supply, with g taken with ``in`` open. At the 1.08 V corners the corner's
own supply takes the place of 1.2 V.

===========  ===========  ==============  ===========  ==============  =================  ================  =================  =====
corner       Q at 1.08 V  gain at 1.08 V  Q at 1.32 V  gain at 1.32 V  g at 1.08 V        g at 1.2 V        g at 1.32 V        line
===========  ===========  ==============  ===========  ==============  =================  ================  =================  =====
ss_bcs_0c    8.81         -4.22 to -2.10  12.90        -1.55 to 1.08   0.0391 to 0.0593   0.0211 to 0.0413  0.0062 to 0.0266   63.0
ss_bcs_85c   9.74         -3.80 to -1.49  14.55        -0.87 to 2.07   0.0300 to 0.0510   0.0133 to 0.0339  -0.0004 to 0.0198  70.2
ff_wcs_0c    9.08         -3.59 to -1.54  12.78        -1.15 to 0.87   0.0331 to 0.0455   0.0189 to 0.0314  0.0068 to 0.0195   49.5
ff_wcs_85c   9.46         -3.80 to -1.60  13.15        -1.27 to 0.84   0.0323 to 0.0458   0.0183 to 0.0317  0.0064 to 0.0197   53.9
ss_0c_1v08   8.52         -4.06 to -1.67  12.72        -1.40 to 1.12   0.0378 to 0.0542                     0.0052 to 0.0226   59.4
ff_85c_1v08  9.83         -4.13 to -1.77  13.80        -1.63 to 0.81   0.0351 to 0.0518                     0.0086 to 0.0248   57.3
===========  ===========  ==============  ===========  ==============  =================  ================  =================  =====

Frequencies are in GHz and in-band depths in MHz. Q is the least loaded Q
and gain the range in dB over the eight Ca codes, and the line column is
the line bench's movement of ``vddf`` in mV from 1.08 V to 1.32 V.

The top of the band follows the passives. With wcs passives the fast
transistors reach only 2.12 GHz, and 2.3 GHz lies 73 to 80 MHz outside
the band, while with bcs passives the slow transistors reach 2.50 GHz.
At 1.2 V the crossed corners hold loaded Q and gain at every code. At
1.08 V each of them misses loaded Q at one to eight codes and gain at two
or three, and each has at least one case that fails where the
specification's corner of the same process holds. With bcs passives the
slow die chooses Q code 63 at every Ca code, so g with ``in`` open stays
above its aim and reaches 0.0413 at 1.2 V, and at ss_bcs_85c and 1.32 V
it falls to -0.0004 at Ca codes 1 and 2. The two 1.08 V corners read the
same as the ac bench's 1.08 V points at ss_0c and ff_85c, within 0.01 in
Q and 0.01 dB in gain, so the rows ``q_loaded_supply`` and
``gain_supply`` already hold those cases. No row holds the crossed
passives in CI, and the pending item ``armgyrator:crossings`` lists what
fails there.

Faults of the ac bench
----------------------

Three planted faults guard the bank, the search and the feedback resistor.
Each is a patch in ``tests/faults/`` that ``signoff run signoff/bpf.toml
--only faults`` applies to a copy of the project. In that run each turned
its row from passing to failing at schematic level.

===============  ==========================================  ==================  ===========================
fault            patch                                       row                 figure in the fault run
===============  ==========================================  ==================  ===========================
``msb_shrunk``   the MSB unit of the Ca bank with one plate  ``fc_lowest``       2.060 GHz at ff_85c
                 instead of two, in ``design/bpf.json``
``trim_reset``   a ``reset`` before each Rx search, with no  ``trim_temp``       0 C and 85 C
                 27 C and 1.2 V set again
``rf_short_q``   a short across Rf in the gyrator's netlist  ``q_loaded``        1.54 to 2.07
===============  ==========================================  ==================  ===========================

Stability and supply at schematic level
---------------------------------------

Six benches hold the block's stability and its rejection of the supply. The
pz, kick, psrr and aggressor benches are generated by ``armgyrator bench``
from ``design/bpf.json`` with the ac bench's trim search, which the
templates share (``armgyrator/templates/benches/trim.j2``). Each searches its
codes at 27 C and 1.2 V and holds them at the corner, as the ac bench does.
The startup bench is written by hand, and the loops bench is generated from
the block's instance macro. An open input is always 1 Gohm from ``in`` to
``vss``.

=============  ============================================================  ======================
bench          what it does                                                  figure and row
=============  ============================================================  ======================
``pz``         ``.pz`` at every Ca code with the power-up and with the       ``rhp_poles``
               chosen codes, from 50 ohm and with ``in`` open; it counts
               poles with a real part above zero and prints idd and the
               servo's error of each case
``kick``       10 fC into ``out`` in 60 ps at every Ca code, with the        ``decay_ratio``
               chosen codes from 50 ohm and with ``in`` open, and with the
               power-up codes and ``in`` open; late over early
               peak-to-peak ringing, the windows 30 ns apart with ``in``
               open and 10 ns apart from 50 ohm
``startup``    supply ramps from 0 V in 1 us and in 10 ms at the op bench's  ``idd_ratio``
               codes; idd averaged from 3 ms to 5 ms after each ramp over
               the operating point's, the ratio furthest from 1
``loops``      the regulator's loop broken between ``vddf`` and ``sense``,   ``ldo_pm_deg``,
               the servo's between its output and ``n3``, each by Tian's     ``servo_pm_deg``
               injection; the worst margin over every unity crossing, at
               the op bench's codes and at power-up
``psrr``       AC on ``vdd`` alone, the worst rejection to ``out`` from       ``psrr_lf_db``,
               1 MHz to 200 MHz over every Ca code, and the rejection at     ``psrr_fc_db``
               each Ca code's own fc
``aggressor``  the block's pins behind 1 nH and 0.1 ohm each, with 16        ``rejection_db``
               sg13g2_inv_4 in a chain on the same die nets clocked at
               100 MHz; bounce between the pins over the disturbance at
               ``out`` against the block's ``vss``, at every Ca code. The
               code inputs are held at quiet sources on the die's ground,
               and the 50 ohm source sits on the die's ground, as the
               on-die LNA will. With the code inputs at the die's ``vdd``,
               more Ca codes miss 20 dB at ff_0c. A source on the board
               behind its own bond wire is not covered, because the ground
               bounce then enters at ``in``.
=============  ============================================================  ======================

The pz bench reads ngspice's poles against sentinels in the const plot, so
that it knows where the list ends. A list that fills all 1000 sentinels,
or one that holds no pole between 1.2 GHz and 3.6 GHz (the band of the g
sweep, where the tank's pair must lie), counts as failing. ngspice's
pole-zero analysis opens every voltage source that has an AC value, so the
bench sees its source through a tie from ``in`` to ``vss`` and holds
``rsource`` at 1 Gohm while it finds the poles.
The kick bench prints a failing ratio where the early window holds less than
10 uV. The loops bench prints -180 degrees for a loop that never crosses
unity or whose phase at the lowest frequency shows positive feedback. The
aggressor bench clocks its chain only after the search, so that the trim
is what a quiet die chooses, and measures ``out`` against the block's
``vss``, because against the package ground it would carry the ground
bounce itself and cap the ratio near 6 dB.

The figures below come from ``signoff run signoff/bpf.toml`` on commit
b7b9671. The run in CI on commit 2b195d2, after the Q DAC was drawn with
one instance a bit, gave the same worst figure for each row at every
corner. Each is the worst over its cases at the corner.

=======  ========  ========  =====  =======  =======  ======  ======  ======  ========
corner   kick      kick      start  ldo pm   servo    psrr    psrr    aggr.   bounce
         50 ohm    ``in``    ratio  (deg)    pm       lf      fc      (dB)    (mV)
                   open                      (deg)    (dB)    (dB)
=======  ========  ========  =====  =======  =======  ======  ======  ======  ========
tt_0c    0.021     0.026     1.000  45.58    -1.80    18.61   10.59   27.26   34.6
tt_85c   0.031     0.076     1.000  52.74    2.81     18.52   9.75    27.91   33.5
ss_0c    0.035     0.045     1.000  48.84    1.42     18.69   10.12   28.89   35.2
ss_85c   0.055     0.172     1.000  58.98    5.49     18.66   8.92    29.55   33.0
ff_0c    0.017     0.020     0.9998 43.37    -8.30    18.70   9.74    19.65   48.2
ff_85c   0.017     0.014     1.000  48.86    -1.39    18.40   9.98    20.54   44.0
=======  ========  ========  =====  =======  =======  ======  ======  ======  ========

The kick and startup rows hold at every corner. With the power-up codes and
``in`` open the ringing decays to 2e-4 or less of itself over 30 ns, so the
power-up state is the most damped one, as it should be. The regulator's
margin is worst at power-up and misses 45 degrees only at ff_0c, where its
loop crosses unity at 4.9 MHz. Its other corners cross at 2.5 to 4.7 MHz.

The servo's loop is unstable. Its margin is below zero at tt_0c, ff_0c and
ff_85c, and at ff_0c it oscillates without decaying, so the block has poles
in the right half-plane. At the other three corners its worst margin is
1.42 to 5.49 degrees. It crosses unity at 21 to 46 kHz, about ten times the
servo's own unity gain of 2.0 to 4.7 kHz, because the Cc path adds its gain
K of 8 to 13. The sizer's damping rule, which bounds the servo's own unity
gain at ss_0c, therefore does not bound this loop. The startup bench shows
the same thing in the time domain. At ff_0c the servo's error oscillates
with 105 mV peak to peak at about 40 kHz for as long as the transient runs.
At tt_0c it swings by 18 mV after the fast ramp, and elsewhere by less than
0.2 mV. idd averages out, so the startup row still holds.

The rejection at fc misses by about 10 dB at every corner, and the low band
misses by 1.3 to 1.6 dB at 2.4 MHz to 3.8 MHz, close to the regulator's
unity gain of 2.5 MHz to 4.9 MHz.
With the code inputs on quiet sources, only Ca code 0 at ff_0c misses of the
48 aggressor values, at 19.65 dB, with 5.03 mV at ``out`` against 48.3 mV of
bounce. The bounce at ff is 44 to 49 mV against 33 to 37 mV at tt and ss.

All these rows stay open on ``signoff/pending``, the passing ones because
the block is not laid out.

The pole-zero analysis does not run on the whole block. The bench takes
the power-up codes first, because they need no search. In the CI run on
commit 2b195d2, ngspice returned 16 to 89 poles for the first case at five
corners, none of them the tank's pair near 1.3e10 1/s, and the deck counts
such a list as failing, since it holds no pole in the band of the g sweep.
At tt_0c it returned 875 poles, 840 of them with a positive real part,
which neither the kick bench nor any AC sweep shows. ngspice then gives up
on the second case after 566 to 2211 trials at five corners and stops at
every corner with "Internal Error: incomplete CKTunsetup()", so no run
gives a value. On commit b7b9671, with the Q DAC's units drawn one by one,
the first case gave 16 to 105 poles at every corner. The study deck
``doc/studies/pz_one_transistor.sp`` (run by ``doc/studies/run``) puts the
dominant pole of one lv NMOS at -2.058e9 1/s, where its AC sweep has the
-3 dB edge at 2.032e9 rad/s, so the kit's OSDI models are not the cause.
The ngspice manual warns that the search can fail or become lost on large
circuits. The row stays open on the design's miss, the servo's unstable
loop, and for the tank the kick bench stands in. It covers the tank at every
code with both trims, but not the servo's loop, whose margin the loops bench
shows.

Start-up
--------

A copy of the block with the start-up devices removed still reaches its
working point in ngspice's operating point, from a ``.nodeset`` of the
off state and with source stepping alone. ``tests/test_benches.py`` keeps
that case as a listed miss. The startup bench ramps the supply from 0 V,
and there too the cells start on the 10 ms ramp with or without their
start-up devices. In transients at ss_0c, at tt and 27 C and at ff_85c,
which are not kept in the repository, the beta multiplier's current
reached 10% of its final value at a supply of 0.19 V to 0.35 V. Near zero
current Rp drops almost nothing, so the wide device's gain of about four
makes the off state unstable in the models, and leakage starts the cell.
The fault ``startup_weak`` replaces the start-up's pull-up with plates from
``vdd`` and a bleed device, so that the start-up node rises only on a fast
edge. In the same transients it rose to 0.64 V to 1.03 V on the 1 us ramp
and stayed below 0.17 V on the 10 ms ramp. In the fault run idd_ratio
stays between 0.9998 and 1.0000 at every corner, so the row does not
catch it. It stays open on ``signoff/pending``. Whether silicon
starts from leakage the same way is not shown here.

Time
----

The core time of each bench over the six corners is below, as user and
system time of ``signoff sim signoff/bpf.toml BENCH --schematic -j 3`` with
one thread a run, on commit 2b195d2, for the mc bench with its 30 samples.
The earlier column is the figure that this page gave before the Q DAC was
drawn with one instance a bit and before the ac bench gained its supply
points.

===========  =============  =======
bench        core-minutes   earlier
===========  =============  =======
op           0.05           0.10
line         0.07           0.17
ac           3.3            7.3
pz           0.18           0.3
kick         4.9            16.4
psrr         2.1            7.1
aggressor    5.3            14.9
startup      0.32           1.3
loops        0.20           1.0
mc           2.8            new
===========  =============  =======

Each operating point of the block costs about 0.2 s at tt_0c, nearly all
of it in the models of the devices, which puts the trim search's 65 to 69
sweeps at about 14 s a corner.
