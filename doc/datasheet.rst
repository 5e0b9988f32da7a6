.. ---------------------------------------------------------------------------
.. datasheet.rst -- KEIVA class-AB current follower, preliminary datasheet
.. ---------------------------------------------------------------------------

KEIVA class-AB current follower
===============================

Preliminary. Every figure comes from transistor-level simulation on IHP
SG13G2. The mirror core (keiva_ncore, keiva_pcore) is drawn and simulated
from its extracted netlist; the other blocks are simulated from their
schematics with estimated wire loads. The Python model, the self-test
sequencer and the plots of this datasheet are not built yet.

1. Description
--------------

KEIVA copies a bidirectional sensor current of up to ±50 uA into a
high-impedance output on IHP SG13G2 at 1.08 V to 1.32 V and -40 C to 85 C.
It is the current-input stage of a duty-cycled sensor interface and is
powered down between measurements.

The input node IN is held near 0.74 V by the common-gate device MP7, which
carries 12 IB (60 uA at tt) into its drain node GX. A matched source of 12 IB
feeds IN, so MP7's own current never reaches the output. The cascoded sink
under GX is regulated: a floating-gate amplifier holds the sink drain at a
replica of the bias unit's own drain level, so its current stays within
0.1 uA over the GX swing. GX drives the NMOS mirror gate GN through the N
battery capacitor and the PMOS mirror gate GP through Cbat. Both mirror gates
are therefore quasi-floating and can swing to either rail as the class-AB
output requires. Each mirror drain (DN1, DN2, DP1, DP2) is held at its set
point VDTN or VDTP by a regulated cascode whose auxiliary amplifier is a
two-input floating-gate device, as in "Wide-Swing Class AB Regulated Cascode
Current Mirror" (Garde, Lopez-Martin et al., Section III).

The floating gates get their charge from MOS reset switches at every
wake-up, never from a large resistor. During reset each auxiliary device is
diode-connected with its sense plate on its set point, GN sits on the NMOS
quiescent replica VNQ, GP on the PMOS replica VPQ, and GX on 0.41 VDD. When
the reset ends, each regulated drain returns to its set point for any
C1/C2, and the class-AB centre is the replicas' current for any input
present at wake-up.

IB is the sum of a weak-inversion PTAT current and a VSG/R current, which
cancel most of the temperature term. It stays within 4.7 uA to 5.2 uA at the
three corners (doc/blocks/keiva_bias.rst gives the crossings).

2. Pins
-------

The pins are listed below. Currents are positive into a pin and the gain is
+1.

================  =========  ==================================================
Pin               Type       Function
================  =========  ==================================================
VDD, VSS          supply     1.08 V to 1.32 V
IN                analog     sensor current of either sign, ±50 uA
OUT               analog     I(OUT) equals I(IN), high impedance
EN                digital    high for operation, low for power-down
TEN               digital    test injector enable
TSGN              digital    injector sign, high for +50 uA into IN
RDY               digital    high once the reset phases have ended
================  =========  ==================================================

3. Operation
------------

3.1 Wake-up
~~~~~~~~~~~

While EN is low every bias is off, every floating gate is held by its reset
switch, and IN is clamped to VSS so that a sensor current flows to ground.
After EN rises the bias starts and asserts IBOK once every bias line has
settled. RSTF falls when IBOK and the supply detector are high, the minimum
time of about 0.4 us has passed and the supply has settled. RSTS falls about
100 ns later, the sense plates move to the regulated drains, the IN clamp
opens, and RDY rises.

The supply detector is a replica of the tightest headroom stack (MP1 over
MN1 at full-scale density) with its own rppd reference, so it does not
depend on the starting bias. Its rising trip lies between 0.49 V and
0.955 V over the processes and temperatures of doc/blocks/keiva_wake.rst,
with at least 44 mV of hysteresis. The supply-settled hold compares the
current of 1 pF from VDD with a fraction of the detector reference, so a
reset is never released while the supply still rises. It plays no part
once RDY is high, so a later supply step cannot reset the follower.

3.2 Power-down
~~~~~~~~~~~~~~

When EN falls, RSTF and RSTS rise, RDY falls and every bias line is pulled
to its rail within a few gate delays. Every path from VDD to VSS then holds
an off PMOS or an off NMOS of 0.13 um length. The current in power-down and
its split by block are in section 5.

3.3 Test injector
~~~~~~~~~~~~~~~~~

With TEN high and the follower enabled, the injector drives 10 IB into IN
(TSGN high) or out of IN (TSGN low). The output step is 46.7 uA to 52.5 uA
over the three corners.

4. Characteristics
------------------

The table below gives the rows of the specification and the project's own
rows at the three corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). Each figure comes
from `signoff run signoff/keiva.toml`, with the mirror core extracted and the
other blocks from their schematics. A dash marks a corner that the row does
not name.

===================================  ==============  =========  =========  =========
Row                                  Limit           tt         ss_cold    ff_hot
===================================  ==============  =========  =========  =========
Copy error, worst of 0, ±10, ±50 uA  ≤ 2 % of 50 uA  0.38 %     1.00 %     0.28 %
THD, 50 uA at 100 kHz                ≤ -40 dB        -49.8 dB   -49.5 dB   -52.8 dB
V(IN) excursion over ±50 uA          ≤ 20 mV         5.7 mV     3.7 mV     10.5 mV
Gain error, mean ± 3 sigma, 30 runs  ±2 %            -1.19 %    --         --
                                                     to +0.86 %
Compliance span at ±10 uA            ≥ 0.55 V        --         0.847 V    --
Wake-up to 1 % at 10 uA              ≤ 5 us          1.49 us    1.61 us    1.43 us
Quiescent supply current             ≤ 200 uA        138 uA     --         --
Power-down supply current            ≤ 100 nA        --         --         88 nA
Least phase margin, six loops        ≥ 45 deg        51.7 deg   51.4 deg   52.3 deg
Input loop gain at 100 kHz           ≥ 34 dB         35.0 dB    35.3 dB    35.4 dB
Bias start-up to 95 %                ≤ 2 us          0.13 us    0.16 us    0.13 us
Injector step, TSGN high             40 to 60 uA     49.5 uA    46.7 uA    52.5 uA
Injector step, TSGN low              -60 to -40 uA   -49.7 uA   -47.2 uA   -52.5 uA
Class-AB centre I(MP1)               2.5 to 10 uA    4.97 uA    4.31 uA    6.10 uA
Centre after a supply ramp           2.5 to 10 uA    5.01 uA    4.58 uA    5.98 uA
Copy after a supply ramp             ≤ 2 %           0.21 %     0.85 %     0.19 %
Copy at 85 C and 1.08 V              ≤ 2 %           1.77 %     2.55 %     1.82 %
Copy of -50 uA after 1 ms            ≤ 2 %           --         --         8.3 %
===================================  ==============  =========  =========  =========

The last two rows are not met and stand in signoff/pending with their
attempts (section 6). The hot, low-supply row uses the process of each named
corner at 85 C and 1.08 V. The THD stretch of -46 dB and the wake-up stretch
of 2 us are met at every corner.

5. Supply
---------

The quiescent current of 138 uA at tt is mostly the 12 IB path from the
source into IN through MP7 and the GX sink (60 uA), the class-AB centre in
the input and output branches (10 uA), the auxiliary amplifiers and their
regulators, the bias (about 30 uA) and the wake-up sequencer (8 uA).

The power-down current at ff_hot is the steady state. The table below gives
it over 1 ms after EN falls and its split by block, from `make powerdown`
(doc/sweeps/powerdown.rst), which holds a second copy of the follower in
power-down with each block on its own supply ammeter.

.. include:: sweeps/powerdown.rst
   :start-line: 9

In power-down the output cascodes are off, and a current of about 0.33 uA
still flows from the bench load into OUT at ff_hot. A following stage must
accept it.

6. Limits of use
----------------

6.1 Source capacitance
~~~~~~~~~~~~~~~~~~~~~~

The input loop is specified with a source of 10 MOhm and 10 pF. A larger
source capacitance lowers the second pole of the input loop, gm7/C_IN. The
table below, from `make sourcecap`, gives the least phase margin and THD at
tt and ss_cold for 2 pF to 20 pF. The margin falls below 45 deg near 20 pF,
so a source of more than about 15 pF, such as an amperometric electrode of
several nF, needs an isolation stage ahead of KEIVA.

.. include:: sweeps/sourcecap.rst
   :start-line: 9

6.2 Active window
~~~~~~~~~~~~~~~~~

The mirror gates GN and GP are quasi-floating and hold their charge only for
a limited active window. At 85 C the gate tunnelling of the PMOS mirror pair
(about 0.33 nA each at 50 uA, ff) moves GX at about 170 mV/ms while a large
current is held. With -50 uA held at ff_hot the copy stays within 2 % of
50 uA for 0.41 ms after wake-up and reaches 8.3 % after 1 ms (window bench).
At tt the error after 1 ms is 0.12 uA. Each wake-up resets the charge, so a
duty cycle whose active windows stay below 0.4 ms is covered at every
corner.

6.3 Supply steps during an active window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class-AB centre is stored against the supply present at release. A slow
supply drop after release moves it by about exp(-dV/(2 n UT)) per side, and
the pseudo-resistors restore it only with their own time constant. The
table below, from `make centre`, gives I(MP1) at zero input for a drop of
60 mV. The copy itself is held by the mirrors, so a supply step costs THD
and loop gain rather than accuracy.

.. include:: sweeps/centre.rst
   :start-line: 9

6.4 Hot, low supply
~~~~~~~~~~~~~~~~~~~

At 85 C and 1.08 V the stack of the 12 IB source, MP7, the GX swing of about
0.34 V and the sink needs about 1.12 V, so the copy error at ±50 uA reaches
1.8 % (tt, ff) to 2.7 % (fs) of 50 uA. Below 60 C, or at 1.2 V, the follower
meets the copy row.

7. Corners, crossings and mismatch
----------------------------------

The crossings of process, supply, temperature and passives were run with
`make crossings` on the function, stability and startup benches; the table
is in doc/sweeps/crossings.rst. Every crossing wakes, starts its bias within
0.21 us and stores a class-AB centre of 4.4 uA to 6.1 uA after a supply ramp.
The misses are all at 85 C and 1.08 V (section 6.4), where the copy reaches
2.74 % (fs) and the GX sink regulator leaves its range at -50 uA, and the
input loop gain at ff, 85 C with passives wcs (32.75 dB against 34 dB). Each
is listed in signoff/pending. Mismatch of the copy, the class-AB centre and
the phase margin over 30 fixed-seed samples at tt was run with `make
mismatch`. The table below gives the mean and the worst sample. The locked
gain row runs its own 30 samples in CI.

.. include:: sweeps/mismatch.rst
   :start-line: 9

The gain holds under mismatch (mean ± 3 sigma within -1.19 % to +0.86 %),
but the offset does not: the worst copy error over the samples is 8.8 % of
50 uA and the mean 2.7 %. The offset comes mostly from the 12 IB source into
IN and the 12 IB sink under GX, which copy two different single-unit
references (the NMOS and the PMOS reference of keiva_bias), so a unit's
mismatch reaches the output at twelve times its size. The untrimmed offset
current is therefore a few uA, and a system that needs less must trim it or
measure it with the test injector off.

8. Layout
---------

keiva_ncore (108 um x 83 um) and keiva_pcore (108 um x 86 um) are drawn by
layout/keiva_core.tcl in Magic. The mirror pairs are one row of
interleaved fingers in common-centroid order with a dummy at each end. The
floating-gate devices stand side by side with dummies, and C1 (two units)
and C2 (four units) are arrays of 6 um cap_cmim units, C2 interleaved
between the two floating gates and ringed by dummy units on the rail. Each
battery is one 50 um cap_cmim. Both cells pass the kit's KLayout DRC and
LVS in `signoff run signoff/keiva_ncore.toml` and `signoff run
signoff/keiva_pcore.toml`, and `make rules` measures LU.b and the wide-metal
spacing rules on both (largest N+ distance to a tie 11.0 um).

9. Verification
---------------

Every bench starts in power-down and raises EN through 1 kOhm with 2 ns
edges. IN is driven by a current source in parallel with 10 MOhm and 10 pF
through 10 Ohm, and OUT drives 5 kOhm to a separate mid-supply source with
2 pF. The benches and their figures are listed below.

===========  =================================================================
Bench        Stimulus and figure
===========  =================================================================
function     wakes with -50 uA present, then 0, +10, -10, +50 and -50 uA,
             then the injector at both signs; worst settled copy error
thd          50 uA sine at 100 kHz, THD of I(OUT) over the last five cycles
input        V(IN) over steps of 10 uA from -50 uA to +50 uA, peak to peak
gain         endpoint slope between +50 uA and -50 uA, 30 mismatch samples
compliance   I(OUT) against V(OUT) swept from 0 to VDD at ±10 uA
wakeup       time from EN to I(OUT) within 1 % of final at 10 uA
supply       supply current after wake-up, class-AB centre, power-down
stability    Tian loop gain of the input loop, the four cascode loops and
             the sink regulator at 0 and ±50 uA; input loop gain at 100 kHz
startup      bias current at 95 % of final after an EN edge and after a
             10 us supply ramp with EN high; centre and copy after the ramp
window       -50 uA held for 1 ms after wake-up
===========  =================================================================

The stability bench runs the wake-up transient of the whole follower and
records each floating node and its driving plate. It then powers a copy of
the analog core with the follower's bias lines and control levels. Each
floating node of the copy is fed through 1 GH from a source that follows its
driving plate with the node's own capacitive ratio, read at 1 MHz where the
pins are open, so the operating point keeps the stored charge and the pins
carry no current at the frequencies of the loops. The bias network and the
sequencer are not part of the copy, and their own loops are not in these
margins. The bench reports the largest difference between the copy's
operating point and the transient (below 0.03 mV).

The solver runs with `method=gear reltol=1e-4 trtol=1 cshunt=1e-16
rshunt=1e12 vntol=1e-5`, and every bench starts from a supply ramp without an
operating point. Without the shunts the supply bench stopped with 'timestep
too small' at ss_cold, and with the default trtol two of 30 gain samples did,
so both stay. The 1 TOhm shunt gives the smallest floating gate (0.3 pF) a
time constant of 0.3 s, over 300 times the longest bench.
