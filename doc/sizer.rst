Sizer of the filter
===================

The sizer chooses the sizes of the filter block ``bpf`` so that every row of
the specification holds at every corner, temperature and supply with the
trim codes set once at 27 C and 1.2 V. The tank's M2 and M1's load run from
a regulated rail ``vddf``, Rf is one fixed bar, and the Q of the tank is
trimmed by a binary current DAC in the reference of M1's load mirror. This
page describes the design that the sizer builds, its method and rows, the
committed design and its check in ngspice, and what is still open.

The design
----------

==========================  ====================================================
part                        what the sizer draws
==========================  ====================================================
gyrator                     M1 and M2 of ``tables`` devices, M1's load and M2's
                            sink at 5 uA/um and 0.5 um, Rf of one rppd bar with
                            an rsil section in series, Cc in cmim plates, Rb of
                            rhigh for the servo, and a 10 pF bypass from the
                            load mirror's gate to ``vddf``
Q DAC                       a binary current DAC in steps of 1% of I1; code 0
                            gives the least I1, the most damped power-up state
reference                   a beta multiplier (PTAT) and a VGS/R cell (CTAT)
                            mirrored into one sum bar; the CTAT share sets the
                            coefficient, and the sum bar is trimmed at 27 C in
                            steps of 0.5% to the rail's level
regulator                   a PMOS pass device of 1024 um by 0.13 um driven by a
                            five-transistor OTA that senses ``vddf`` through a
                            divider of 0.65, 50 pF from the pass gate to ``vdd``
                            and a decap of 100 pF with 0.3 ohm
Ca bank                     a fixed cmim and three units with NMOS switches
                            sized for a unit Q of 60 at 2.1 GHz
Rx ladder                   a shunted rppd ladder of five bits behind Cin, at
                            ground potential with NMOS switches
==========================  ====================================================

The regulator senses ``vddf`` through a divider because its NMOS pair cannot
sit at 0.93 V under a PMOS mirror on 1.08 V. The CTAT current carries the
process's VGS, which puts the untrimmed reference about 7% high at ss and 7%
low at ff at the shares that the temperature window wants, so the sum bar is
trimmed once at 27 C like the Q code.

Models
------

=============================  =================================================
module                         gives
=============================  =================================================
``armgyrator/bias.py``         the branch currents of the constant-gm bias at
                               each corner and supply, from the device tables
``armgyrator/reference.py``    the reference's level, currents and coefficient
                               at each corner from the tables, and a bench of the
                               reference alone in ngspice
``armgyrator/regulator.py``    the regulator's operating point, loop gain, phase
                               margin, line regulation, rejection and output
                               impedance, all from one small-signal network
``armgyrator/switches.py``     on-resistance and capacitances of the ladder and
                               bank switches per corner and supply
``armgyrator/filter.py``       the tank as a nodal network with Rf, Cc, the Ca
                               bank, the Rx ladder behind Cin and the 50 fF load,
                               and its fc, C, g with ``in`` open and x from 50 ohm
``armgyrator/sizer.py``        the rows, the search, the construction of the
                               bank, the DAC, the Rx ladder and the trim table
``armgyrator/check.py``        the trim in ngspice at 27 C and 1.2 V, and every
                               corner, temperature, supply and Ca code with the
                               codes held
=============================  =================================================

The specification's numbers come from ``signoff/bpf.limits.toml``, and our
own targets from ``design/bpf.targets.toml``.

Rows
----

Each row carries a margin scaled to its limit, positive inside.
``tests/test_sizer.py`` holds each row to a case just inside and just past
its limit.

===============  ==============================================  ===========================
row              holds when                                      evaluated at
===============  ==============================================  ===========================
headroom         ``n3`` at most ``vdd`` less 50 mV               every corner and supply
saturation       M2 and M1's load 50 mV past saturation below    every corner and supply
                 ``vddf``
dropout          the pass device's VSD beyond its saturation     every corner and supply
pass_gate        the OTA's output can still pull the pass gate   every corner and supply
                 down
phase_margin     the regulator's loop at least 45 degrees        every corner and supply
line             ``vddf`` moves at most 2.5 mV from 1.08 V to    every process and
                 1.32 V                                          temperature
rail_quiescent   the reference, OTA and divider at most          tt_27c
                 0.15 mA
g_low, g_high    g between +0.005 and +0.029                     every corner, supply and
                                                                 Ca code, codes held
drift            g moves at most 0.012 over temperature and      each process and Ca code
                 supply
q_step, rx_step  one Q code moves g by at most 0.004, one Rx     each process and Ca code
                 code moves x by at most 3%
monotone         g falls with every step of the Q code           each process and Ca code
                                                                 at 27 C
dac_low,         the DAC reaches each process's trim with room   each process
dac_high         to spare, in LSB
trim             one aim per Ca code is reached at every         each process and Ca code
                 process
q_loaded, gain   loaded Q at least 10, gain within 3 dB          every corner, supply and
                                                                 Ca code
inband, fc       1.9 GHz inside a code's band at ff, 2.3 GHz at  ff and ss corners
                 ss, and the ends of the tuning range
idd              at most 4 mA at the DAC's top code              ff_85c
idd_largest      at most 2.75 mA at the DAC's top code           tt_27c
psrr_fc          at least 20 dB at fc, the regulator's           every corner and Ca code
                 rejection times the gyrator's gain from         at 1.2 V
                 ``vddf`` to ``out``
psrr_lf          at least 20 dB at 1 MHz and 200 MHz             every corner and Ca code
                                                                 at 1.2 V
servo            the Cc loop's damping rule leaves the servo a   ss_0c
                 unity-gain frequency of at least 2 kHz
power_up         code 0 of the Q DAC and of Rx gives more g and  each process and Ca code
                 more x than the trimmed codes
===============  ==============================================  ===========================

Method
------

The search is scipy's differential evolution over eleven variables: the
widths of M1 and M2, their lengths, both branch currents at a DAC factor of
1, Cc, Rf and its rsil share, and the rail's level and CTAT share. It starts
from the point of ``design/bpf.targets.toml`` and draws 132 candidates with a
fixed seed. For each candidate it designs the reference and trims its sum
bar, biases the gyrator from the tables on the rail's level at every corner,
and finds at tt, ss and ff the DAC factor that brings the inductor's loss at
27 C and 1.2 V to the middle of the window at three frequencies spread over
each process's band. One aim per frequency then serves every process, and
the proxy rows are the trim, the drift and the window over temperature,
headroom, the regulator's rows and idd at the DAC's top.

The proxy sees neither the bank nor the Rx branch nor the rail's impedance,
and in the runs below it ranked highest candidates whose trim the full
construction could not reach. The sizer therefore builds the start and the
three best candidates in full and keeps the best built design, scored as the
sum of each kind of row's worst shortfall.

The construction sizes the Ca bank at the binding corners, solves for each Ca
code one aim of g at 27 C and 1.2 V that centres the drift of every process,
and finds each process's DAC factor for it. Bank and trim are repeated until
they agree, or four times. The DAC then gets the fewest bits at 1% of I1 that
reach every factor with two LSB to spare, the Rx ladder spans the Rx that
gives the x of the best balance of Q and gain, and the trim table takes for
each process and Ca code the Q code whose g lies nearest the aim and then the
Rx code. Every row is then evaluated at every process, temperature, supply
and Ca code with the codes held, on the rail that the regulator model gives
at that corner and supply.

The committed design
--------------------

``make size JOBS=4`` (``armgyrator size bpf --best --check -j 4``) wrote the
committed ``design/bpf.json`` and ``design/bpf.check.csv`` in one run of
599 s wall time and 15.0 core-minutes with 42 ngspice runs, 9 for the switch model and
33 for the check. The search's best candidates could not reach the trim when
built, and the start scored best of the four finalists: M1 176 um by 0.5 um,
M2 128 um by 0.13 um, 0.59 mA and 1.87 mA at a DAC factor of 1, Cc of three
plates of 25.8 um, Rf of 500 ohm with 30% in rsil, and ``vddf`` at 0.93 V
with a CTAT share of 0.42, which gives +0.33 to +0.39 mV/K in the model. The
Q DAC has 6 bits from 0.71 of I1, and the aims of g fall from +0.0180 at Ca
code 0 to +0.0152 at code 7. The worst margin of each row in that run, with
the first sizing (the committed design before this one) beside it:

================  ==========================  ==========  ==========  =============
row               worst at                    figure      limit       first sizing
================  ==========================  ==========  ==========  =============
fc_highest        ss_85c 1.2 V                1.998 GHz   2.3 GHz     1.254 GHz
inband_2g3        ss_85c 1.2 V                -210 MHz    0           -998 MHz
inband_1g9        ff_27c 1.2 V                +47 MHz     0           -299 MHz
fc_lowest         ff_0c 1.2 V                 1.799 GHz   1.9 GHz     1.257 GHz
g_low             ss_0c 1.32 V ca 6           +0.0139     +0.005      -0.059
g_high            tt_0c 1.08 V ca 1           +0.0284     +0.029      +0.087
drift             ss ca 7                     0.0107      0.012       0.106
q_step            ff ca 0                     0.0018      0.004       (Rf step 0.037)
rx_step           tt ca 1                     8.4%        3%          6.1%
q_loaded          ff_0c 1.08 V ca 0           9.96        10          no band
gain_low          ss_85c 1.08 V ca 7          -3.38 dB    -3 dB       no band
headroom          ss_0c 1.08 V ca 7           1.0327 V    1.03 V      1.022 V
idd               ff_85c 1.2 V, Q code 63     3.95 mA     4 mA        4.62 mA
idd_largest       tt_27c 1.2 V, Q code 63     3.03 mA     2.75 mA     (3.48 mA)
power_up_x        ff ca 3                     -0.0017     0           -0.0020
line              ss_85c                      2.20 mV     2.5 mV      (follows vdd)
phase_margin      ss_0c 1.32 V                52.5 deg    45 deg
dropout           tt_85c 1.08 V               32 mV       0
psrr_fc           tt_85c 1.2 V ca 0           31.7 dB     20 dB       -0.8 dB
psrr_lf           tt_85c 1.2 V ca 7 1 MHz     46.9 dB     20 dB
servo             ss_0c                       2445 Hz     2000 Hz     1642 Hz
rail_quiescent    tt_27c 1.2 V                0.068 mA    0.15 mA
================  ==========================  ==========  ==========  =============

The first sizing's idd at tt was held to 3.0 mA at its own currents, and its
rail followed ``vdd``. psrr_fc takes the regulator's own rejection at fc, as
the rows at 1 MHz and 200 MHz do. An earlier form that put only the pass
device's output resistance and the decap between ``vdd`` and ``vddf`` read
41.2 dB, about 10 dB more than the whole regulator gives. The file lists the
eight unmet rows of the model under ``unmet``. The rows not shown
(saturation, the DAC's reach, monotone, power_up_g and trim) hold. The trim
row sits at zero margin where the trim meets its aim exactly.

Check in ngspice
----------------

``armgyrator size bpf --check`` renders the tank core with the design's
sizes (``armgyrator/templates/tank_check.sp.j2``): the gyrator with Rf and
Cc, M1's load mirror with a two-finger diode, its reference current and the
bypass, the Rx ladder with its switches and tie, the bank with its holds and
switches, Cin, the 50 fF load, a 50 ohm source and 1 Gohm at ``in`` for the
open case. ``vddf`` is a source at the regulator model's level for that
corner and supply, behind the pass device's output resistance at RF and the
decap with its ESR. It carries the reference's coefficient and the loop's
line regulation. The Q code scales the diode's reference current as the DAC
does. The servo on ``n2`` is a clamped gain behind a low-pass. These sources
and the servo are ideal and belong to this bench only.

For each process one deck at 27 C and 1.2 V sweeps the admittance at ``out``
with ``in`` open for all 8 Ca codes and 64 Q codes and takes the Q code whose
signed g lies nearest the Ca code's one aim. It also lists every Ca code
where g does not fall with the Q code. A second deck sweeps the transfer for
every Rx code at those Q codes and takes the best worst margin of loaded Q
and gain. 27 decks then hold the codes at each process, temperature and
supply and sweep the eight Ca codes from 1 to 4 GHz in 301 points.

In the committed ``design/bpf.check.csv``, 208 of 216 rows have g between
+0.005 and +0.029, loaded Q of at least 10 and gain within 3 dB. The eight
others lie at tt_0c on Ca code 0 and at tt_85c, ss_27c and ss_85c on code 7,
with g up to +0.0349 and gain down to -3.01 dB at ss_85c 1.08 V. Loaded Q
is at least 11.9 everywhere. g falls with the Q code at every process and Ca
code in the trim decks. fc at 1.2 V runs from 1.45 to 2.07 GHz at ss and from
1.82 to 2.46 GHz at ff, so 1.9 GHz is covered at ff but 2.3 GHz is not
reached at ss.

g with the codes held, in ngspice, over the eight Ca codes. The first sizing
held its Rf codes on a rail that followed ``vdd``, and the present design
holds its Q codes on the regulated rail.

===========  =====================  =====================  =====================  =====================
corner       first sizing, 1.08 V   first sizing, 1.32 V   this design, 1.08 V    this design, 1.32 V
===========  =====================  =====================  =====================  =====================
tt_0c        +0.011 to +0.021       -0.036 to -0.014       +0.018 to +0.030       +0.016 to +0.030
tt_27c       +0.017 to +0.028       -0.031 to -0.012       +0.019 to +0.028       +0.017 to +0.027
tt_85c       +0.037 to +0.058       -0.019 to -0.005       +0.020 to +0.029       +0.018 to +0.026
ss_0c        -0.016 to -0.003       -0.064 to -0.033       +0.019 to +0.029       +0.016 to +0.029
ss_27c       -0.010 to +0.003       -0.057 to -0.031       +0.020 to +0.030       +0.017 to +0.027
ss_85c       +0.009 to +0.030       -0.040 to -0.024       +0.021 to +0.035       +0.018 to +0.032
ff_0c        +0.013 to +0.032       -0.039 to -0.007       +0.017 to +0.028       +0.015 to +0.028
ff_27c       +0.021 to +0.040       -0.033 to -0.004       +0.018 to +0.026       +0.016 to +0.026
ff_85c       +0.049 to +0.073       -0.014 to +0.004       +0.020 to +0.024       +0.018 to +0.023
===========  =====================  =====================  =====================  =====================

From 1.08 V to 1.32 V g now moves by at most 0.0033 at one corner and Ca
code, against 0.031 to 0.084 before. The model's error in this check is small in the drift and steady in
the level. g in ngspice lies above the model by +0.0093 on average, +0.0097
in the median and +0.0117 at most over the 216 rows. The drift of g over
temperature and supply for each process and Ca code is at most 0.0107 in the
model and 0.0103 in ngspice, and the two differ by at most 0.0012. The check
trims in ngspice, so the offset in level does not reach the held rows, while
the drift, which the model has to predict, is within 0.0012. The figures come
from ``.venv/bin/python doc/studies/check_summary.py design/bpf.check.csv``
on this file and on the first sizing's file.

Attempts
--------

Six runs of ``armgyrator size bpf --best --check`` on the same models came
before the committed one. Only the sixth's files were committed, and the
committed run replaced them.

1. The study's point with Cc of 1 pF, ``vddf`` at 0.95 V and a CTAT share of
   0.5 as the start, 99 candidates scored by their worst margin, and the
   search's best built. Its trim reached no aim (every factor at the DAC's
   bound of 1.6), and no row of its check held. On the start itself, with
   ``vddf`` at 0.93 V, the proxy left g at +0.037 to +0.075 against an aim
   of +0.017 at the lowest frequency of every process with 1 pF.
2. Cc of 3 pF in the start and 132 candidates. The search's best again had
   every factor at 1.6, and the run was stopped before its check. A build of
   the start alone with ``vddf`` at 0.93 V and a share of 0.42 reached the
   trim at every code with factors of 0.93 to 1.26 and held the drift in the
   model, but left the top code at 2.0 GHz at ss_85c.
3. The search scored by the sum of each kind of row's shortfall, and the start
   and the three best built in full. The start scored best. The check stopped
   on a singular matrix at the load mirror's gate in the trim deck of ss.
4. The regulator's pair at 1 um and 50 pF at the pass gate, which moved the
   line regulation from 2.9 to 2.2 mV and the phase margin from 42 to 53
   degrees, Rb at 25 um for the servo, and a shunt at every node of the
   check. The check stopped on the same singular matrix.
5. The check's operating points with ``noopiter``, which removed the warning
   and moved the three sweeps compared by less than one part in 10^7, and the
   Rx ladder at 6 bits. The check held 208 of 216 rows, but the Rx steps grew
   to 11% at ff and Ca code 0 against 4.5% with 5 bits, which was not looked
   into further. The next run went back to 5 bits.
6. The targets of the committed run. Its check held 208 of 216 rows with Rx
   steps of 4.5%, but CI's ``make check-size`` could not reproduce its check,
   because the bias's reference of gm was cached by the devices and currents
   alone and took the ``vddf`` of whichever corner's thread reached it first.
   The reference is now taken at the nominal rail. With it the Rx ladder came
   out with steps of up to 8.4%.

The top of the band and the DAC's current at tt are the rows that these
attempts could not move together. Cc of 3 pF lets the current cancel the loss
at the low codes, and with it the top code at ss_85c stays near 2.0 GHz with
the bank's fixed capacitor at its least. A smaller L would need more I2 or
I1, while the largest Q code already draws 3.03 mA at tt against 2.75 mA. The
process spread of L (it follows R squared under the constant-gm bias) puts
the codes from 1.45 GHz at ss to 2.46 GHz at ff, so the band has to be held
at ss and ff at once. The third knob of the plan, a share of the Q DAC's
reference that follows the Ca code, was not built. The drift held its share
of the window in the model and within 0.0103 in ngspice, so that knob would
not move the top of the band.

Benchmark
---------

``make bench-sizer`` (``doc/studies/bench_sizer.py``) runs a differential
evolution with the sizer's variables, bounds, seed, start and count of
candidates, where each candidate is evaluated in ngspice at tt, 27 C and
1.2 V only. Each candidate bisects the DAC factor in 7 steps on g from a run
of the gyrator alone at the three frequencies of the search, 24 runs a
candidate. It then runs the sizer with its check. Both searches run to their
end, so both counts are measured. It is a benchmark and gates nothing.

=======================================  ============  =========  ============
run (make bench-sizer)                   ngspice runs  wall time  core-minutes
=======================================  ============  =========  ============
ngspice in the loop, 132 candidates      3168          210 s      8.94
sizer and its check, every corner        42            733 s      18.40
=======================================  ============  =========  ============

The search in the loop made 75.4 times the sizer's runs, yet it took less
time, because each of its runs is the gyrator alone at one frequency while
the sizer's 33 check decks sweep the whole tank over up to 512 codes. It
covered tt at 27 C and 1.2 V only, where the sizer covers every process,
temperature and supply and builds four designs in full. The core-minutes
count this process and its ngspice runs, as the command line reports them.
The run came before the fix of the bias's reference in attempt 6 below, which
changes no count.

Not done
--------

The top of the band at ss (2.0 GHz against 2.3 GHz), the largest Q code's
current at tt (3.03 mA against 2.75 mA), the Rx step (8.4% against 3%), the
loaded Q and gain at a few corners in the model, the headroom at ss_0c by
2.7 mV, and the power-up x at ff and Ca code 3 are open. In ngspice eight of
216 rows lie outside the window by up to 0.006 in g. Each is part of
armgyrator:sizer on ``signoff/pending``. The third knob that follows the Ca
code is not built, and neither are the regulator and the reference as cells
or their benches.
