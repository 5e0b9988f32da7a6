.. ---------------------------------------------------------------------------
.. datasheet.rst -- KEIVA class-AB current follower, preliminary datasheet
.. ---------------------------------------------------------------------------

KEIVA class-AB current follower
===============================

Preliminary. Every figure comes from transistor-level simulation on IHP
SG13G2 unless it is marked as coming from the Python model. The mirror core
(keiva_ncore, keiva_pcore) and the input loop (keiva_inloop) are drawn and
simulated from their extracted netlists, and the other blocks are simulated
from their schematics with estimated wire loads. Each table and plot names
the run that made it.

1. Description
--------------

KEIVA copies a bidirectional sensor current of up to ±50 uA into a
high-impedance output on IHP SG13G2 at 1.08 V to 1.32 V and -40 C to 85 C.
It is the current-input stage of a duty-cycled sensor interface and is
powered down between measurements.

The input node IN is held near 0.72 V by the common-gate device MP7, which
carries 12 IB (60 uA at tt) into its drain node GX. A source of 12 IB feeds
IN and a sink of 12 IB takes GX, so MP7's own current never reaches the
output. Source and sink copy one reference path inside the input loop: a
two-unit PMOS diode sets the source and a four-unit PMOS copy, which feeds a
four-unit NMOS diode for the sink. Every unit is identical (PMOS 18u/3u,
NMOS 12u/6u) and the units are drawn in one common-centroid row for each
type, so the offset at zero input is the mismatch of 16 units against 16.
The sink is regulated: a floating-gate amplifier holds its drain at the
drain level of the reference diode. GX drives the PMOS mirror gate GP
through Cbat, and a PMOS source follower of GX drives the NMOS mirror gate GN
through the N battery. A lead network (3.6 pF in series with 3 kOhm) on GX
compensates the input loop. Both mirror gates are therefore quasi-floating
and can swing to either rail as the class-AB output requires. Each mirror
drain (DN1, DN2, DP1, DP2) is held at its set point VDTN or VDTP by a
regulated cascode whose auxiliary amplifier is a two-input floating-gate
device, as in "Wide-Swing Class AB Regulated Cascode Current Mirror" (Garde,
Lopez-Martin et al., Section III).

The floating gates get their charge from MOS reset switches at every
wake-up, never from a large resistor. During reset each auxiliary device is
diode-connected with its sense plate on its set point, GN sits on the NMOS
quiescent replica VNQ, GP on the PMOS replica VPQ, and GX on 0.15 VDD
lifted by a bias current, 0.49 V at 1.08 V. When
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
time of about 0.8 us has passed and the supply has settled. RSTS falls about
100 ns later, the sense plates move to the regulated drains, and RDY rises.

The IN clamp opens at the EN edge. Until RSTS falls, a hold amplifier keeps
IN at a replica of its operating level and takes the sensor current, so the
sensor capacitance is already charged at release. MP7's gate sits on VDD
meanwhile, so its current cannot move GX off the reset level. The hold draws
no current in power-down or after release.

The supply detector is a replica of the tightest headroom stack (MP1 over
MN1 at full-scale density) with its own rppd reference, so it does not
depend on the starting bias. Its rising trip lies between 0.49 V and 0.957 V
over the processes and temperatures of doc/blocks/keiva_wake.rst, with at
least 46 mV of hysteresis. The supply-settled hold compares the current of
1 pF from VDD with a fraction of the detector reference and keeps the reset
through a ramp faster than its threshold slope, which is highest at ff,
-40 C and 1.32 V (about 0.07 V/us). A slower ramp is covered by the
supply-rise detector, which samples the supply in each reset and returns the
follower to reset, with RDY low, whenever VDD has since risen by more than
its threshold. The threshold is 26 mV at tt and 17 mV to 37 mV over process
and temperature, with a sigma of 2.6 mV over 30 mismatch samples at tt
(keiva_wake testbench, schematic). The charge of every floating gate is
therefore stored within that rise of the settled supply after any power-on
ramp with EN high. The table below, from `make ramps`, gives the figures
after linear ramps of 1 us to 1 ms: the supply current and I(MP1) at zero
input, the worst copy of 0, +50, -50 and +10 uA, the final supply less the
supply at the last RDY rise (short), the time of that rise after the end
of the ramp (negative before it) and the number of RDY rises.

.. include:: sweeps/ramps.rst
   :start-line: 9

A rise of the supply by more than the threshold during an active window
repeats the reset in the same way (RDY is low for 0.83 us at tt). A supply
that falls after release does not reset the follower (section 7.3).

The plot below shows the wake-up at 10 uA at the three corners. At release
the output starts near zero. It settles within 1 % of
its final value 0.48 us to 0.70 us after RSTS falls, and 1.41 us to 1.94 us
after EN.

.. image:: plots/wakeup.png
   :width: 90 %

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

3.4 Self-test sequencer
~~~~~~~~~~~~~~~~~~~~~~~

keiva_selftest (rtl/keiva_selftest.sv) is a synthesisable SystemVerilog
sequencer that steps the injector through the tester pattern. It waits for
RDY, which passes a two-flop synchroniser, then holds each step for 50 clocks
of the 10 MHz tester clock (5 us) and pulses STROBE during the last clock of
each step, when the tester samples I(OUT). Its pins are listed below.

======  ====  ================================================================
Pin     Dir   Function
======  ====  ================================================================
CLK     in    tester clock, 10 MHz
RST_N   in    asynchronous reset, active low
START   in    starts the pattern on a rising edge
RDY     in    the follower's RDY
TEN     out   injector enable, to the follower's TEN
TSGN    out   injector sign, to the follower's TSGN
STROBE  out   high for one clock at the end of each step
BUSY    out   high from START until the last STROBE
DONE    out   high from the clock after the last STROBE until the next START
======  ====  ================================================================

The pattern is off, +50 uA, off, -50 uA, +50 uA, -50 uA and off, so a
pattern lasts 35 us after RDY. The copy settles within 0.11 us of each step
at every corner (section 10.2), well inside the dwell. RDY is waited for only
at the start, and RST_N ends a pattern at any time. doc/blocks/keiva_selftest.rst
gives the timing of every output edge.

4. Characteristics
------------------

The table below gives the rows of the specification and the project's own
rows at the three corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). Each figure comes
from the one run of `signoff run signoff/keiva.toml` that gives the README's
results, with the mirror core and the input loop extracted and the other
blocks from their schematics. A dash marks a corner that the row does not
name.

===================================  ==============  ===========  =========  =========
Row                                  Limit           tt           ss_cold    ff_hot
===================================  ==============  ===========  =========  =========
Copy error, worst of 0, ±10, ±50 uA  ≤ 2 % of 50 uA  0.37 %       0.47 %     0.38 %
THD, 50 uA at 100 kHz                ≤ -40 dB        -50.1 dB     -49.6 dB   -52.7 dB
V(IN) excursion over ±50 uA          ≤ 20 mV         11.1 mV      5.4 mV     18.8 mV
Gain error, mean ± 3 sigma, 30 runs  ±2 %            -1.33 %      --         --
                                                     to +1.07 %
Offset, mean ± 3 sigma, 30 runs      ±1 uA           -0.53 uA     --         --
                                                     to +0.92 uA
Offset, nominal die                  ±0.25 uA        0.14 uA      0.19 uA    0.13 uA
Compliance span at ±10 uA            ≥ 0.55 V        --           0.848 V    --
Wake-up to 1 % at 10 uA              ≤ 5 us          1.64 us      1.94 us    1.41 us
Quiescent supply current             ≤ 200 uA        194.6 uA     --         --
Power-down supply current            ≤ 100 nA        --           --         89.1 nA
Least phase margin, six loops        ≥ 45 deg        55.9 deg     58.6 deg   55.4 deg
Least phase margin, 2 pF sensor      ≥ 45 deg        55.9 deg     56.0 deg   55.3 deg
Input loop gain at 100 kHz           ≥ 34 dB         35.2 dB      35.1 dB    35.2 dB
IN hold step at release, ±50 uA      ±20 mV          2.6 mV       10.0 mV    13.5 mV
Bias start-up to 95 %                ≤ 2 us          0.13 us      0.16 us    0.12 us
Injector step, TSGN high             40 to 60 uA     49.5 uA      46.7 uA    52.4 uA
Injector step, TSGN low              -60 to -40 uA   -49.7 uA     -47.2 uA   -52.5 uA
Class-AB centre I(MP1)               2.5 to 10 uA    4.59 uA      3.63 uA    5.40 uA
Centre after a 10 us supply ramp     2.5 to 10 uA    4.74 uA      4.16 uA    5.43 uA
Copy after a 10 us supply ramp       ≤ 2 %           0.23 %       0.33 %     0.23 %
Supply current after a 100 us ramp   ≤ 200 uA        196.1 uA     --         --
Centre after a 100 us ramp           2.5 to 10 uA    5.23 uA      4.17 uA    6.73 uA
Copy after a 100 us ramp             ≤ 2 %           0.33 %       0.43 %     0.37 %
Copy at 85 C and 1.08 V              ≤ 2 %           0.92 %       1.17 %     0.89 %
Copy of -50 uA after 1 ms            ≤ 2 %           --           --         2.24 %
Steps outside 1 uA, self-test        0               0            0          0
Model THD against transistors        ≤ 3 dB          1.30 dB      --         --
===================================  ==============  ===========  =========  =========

The copy of -50 uA after 1 ms is not met. With one row that the table leaves
out, the least phase margin with a 100 pF sensor (29.4 deg at ff_hot against
45 deg), it stands in signoff/pending with its figures and attempts
(section 7). The hot, low-supply row uses the process of each named corner at
85 C and 1.08 V. The THD stretch of -46 dB and the wake-up stretch of 2 us are
met at every corner. The self-test row comes from the selftest bench (section
10.2) and the model row from the model bench (section 6).

The output characteristic at ss_cold and 1.08 V is plotted below. I(OUT)
stays within 1 % over 0.88 V of V(OUT) at +10 uA and 0.85 V at -10 uA.

.. image:: plots/compliance.png
   :width: 90 %

5. Supply
---------

The quiescent current of 194 uA at tt is mostly the 12 IB path from the
source into IN through MP7 and the GX sink (60 uA), the reference array of
that path (two bias units into the PMOS diode and four units of copy into
the NMOS diode, 30 uA), the GX buffer at 6 IB with its reference (35 uA), the
class-AB centre in the input and output branches (10 uA), the auxiliary
amplifiers and their regulators, the bias (about 30 uA) and the wake-up
sequencer (6 uA). The IN hold draws current only between the EN edge and
the end of reset.

The power-down current at ff_hot is the steady state. The table below gives
it over 1 ms after EN falls and its split by block, from `make powerdown`
(doc/sweeps/powerdown.rst), which holds a second copy of the follower in
power-down with each block on its own supply ammeter. The table was made
before the input loop was redrawn and is not rerun. On the present design
the supply bench gives 89.1 nA at ff_hot, and a power-down operating point
split by block gave 18.8 nA for keiva_inloop and 18.6 nA for keiva_bias
after their leaks were cut (design notes, section 1).

.. include:: sweeps/powerdown.rst
   :start-line: 9

In power-down the output cascodes are off, and a current of about 0.33 uA
still flows from the bench load into OUT at ff_hot. A following stage must
accept it.

6. Model
--------

6.1 Equations
~~~~~~~~~~~~~

keiva/model.py describes the follower around the GX node. Each mirror half is
its input device against V(GX) in the EKV form, and each output device copies
it with a slope and an offset:

* I_N(v) = I_spec,N ln²(1 + exp((v - V_0,N) / (2 n_N U_T))), and I_P(v) the
  same with the sign of (v - V_0,P) reversed, because GP rises with GX;
* the mirror input current I_m(v) = I_N(v) - I_P(v), and the output current
  I_o(v) = a_N I_N(v) + b_N - a_P I_P(v) - b_P;
* C_GX dv/dt = I_in + I_loop - C_IN dV(IN)/dt - I_m(v) - I_L(v) at the GX
  node.

I_loop is the offset current of the input loop (its 12 IB source into IN less
the sink under MP7). I_L(v) is the static current lost at GX, read as a table
on the DC ramp, so it holds the GX sink leaving its range at hot, low supply. The current that charges C_GX comes from MP7 and never reaches the mirror
(design review P3), so C_GX dv/dt is the model's distortion term. The GX node
is stiff (C_GX/gm is a few ns against microsecond inputs) and is integrated by
BDF2 with a Newton solve at each step.

The loop gain is T(f) = gm / (dI_L/dv + j 2 pi f C_GX), where gm = dI_m/dv
is the slope of the two halves. The second pole comes from the phase of the
measured loop at its unity-gain frequency. The wake-up time is the release of
RSTS taken from the transient plus ln(100) over 2 pi times the lowest
unity-gain frequency of the six loops at +10 uA. The input-referred noise is

  S_in = S_core + Σ_k |H_k|² S_v,k / |A_i|²,

where S_core comes from .noise on the pinned copy, S_v,k is the noise voltage
of bias line k from .noise on the bias generator alone, H_k the transfer from
that line to the output current and A_i the current gain of the copy.

6.2 Parameters
~~~~~~~~~~~~~~

Every parameter comes from block runs that the model bench makes at the same
corner through the corner's models and the netlists that signoff builds, with
the mirror core extracted. benches/model.sp wakes the follower with +10 uA,
holds 0, -10 and -50 uA, ramps to +50 uA at 5 uA/us and holds +50 uA. The
ramp gives the halves and their copies, the holds give the offset and the
pinned copies of the stability bench (section 10) at 0, ±10 and ±50 uA, from
which the loop gain, C_GX, r_GX and the noise are read. The copy's operating
point must match the transient within 5 mV and the lone bias generator's
lines within 10 mV, or the bench fails. The same bench runs benches/thd.sp on
the whole follower for the transistor THD. The parameters at tt are listed
below, from the model bench of the `signoff run` that gives the README's
results.

==============================  ==============  ==============================
Parameter                       tt              Run
==============================  ==============  ==============================
Fit of the halves, rms in ln I  0.018, 0.017    DC ramp
C_GX                            5.24 pF         loop at 0 uA, 1/T at 100 kHz
r_GX                            6.28 MOhm       loop at 0 uA, 1/T at 1 kHz
Static loss I_L(v)              30 bins         DC ramp, less C_GX dV(GX)/dt
I_loop                          +134 nA         hold at 0 uA
Class-AB centre I_N(v_0)        4.62 uA         DC ramp
==============================  ==============  ==============================

6.3 Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below compares the model with the transistor runs made in the same
bench at tt. The transistor figures of the first three lines come from the
bench's own transient (holds at ±50 uA and 0 uA, and the wake-up at +10 uA).

===================================  ==========  ===========
Figure                               Model       Transistors
===================================  ==========  ===========
Gain error, ±50 uA endpoints         -0.13 %     -0.16 %
Offset current at zero input         +124 nA     +132 nA
Wake-up to 1 % at +10 uA             1.15 us     1.64 us
Loop gain at 100 kHz, 0 uA           35.2 dB     35.2 dB
Loop gain at 100 kHz, +10 uA         37.4 dB     37.2 dB
Loop gain at 100 kHz, -10 uA         36.8 dB     36.4 dB
Loop gain at 100 kHz, +50 uA         44.8 dB     41.0 dB
Loop gain at 100 kHz, -50 uA         44.4 dB     42.7 dB
THD, 50 uA at 100 kHz                -48.8 dB    -50.1 dB
===================================  ==========  ===========

The table comes from the model bench of the `signoff run` that gives the
README's results. The model's THD lies 1.30 dB from the transistors' (row
model_thd, at most 3 dB). The same bench was run at ss_cold and at tt with
85 C and 1.08 V (`--corner ss_cold`, and `--corner tt --at vdd=1.08 --at
temp=85`): the THD gap is 1.08 dB (-48.5 dB against -49.6 dB) and 1.70 dB
(-47.4 dB against -49.1 dB), and the gain error -0.11 % against -0.14 % and
-0.27 % against -0.33 %. Its loop gain at ±50 uA is up
to 3.9 dB high, because the EKV halves overstate gm at the ends of the swing.
Its wake-up is 0.49 us short: after RSTS falls the transistor output rings
and settles with a tail that no small-signal loop of the model carries.

Taking one pole at GX and one more, the phase margin at each unity-gain
frequency puts the second pole of the input loop at 34 MHz to 41 MHz over the
five levels, with unity-gain frequencies of 5.9 MHz (0 uA) to 14.3 MHz
(-50 uA).

6.4 Distortion
~~~~~~~~~~~~~~

Records too long for CI come from the model. The tables below give its THD
against amplitude at 100 kHz and against frequency at 50 uA, at tt, from the
model bench of the `signoff run` that gives the README's results.

=================  ======  ======  ======  ======  ======  ======  ======
Amplitude (uA)     5       10      20      30      50      70      100
=================  ======  ======  ======  ======  ======  ======  ======
THD (dB), model    -68.3   -59.7   -53.0   -50.6   -48.8   -48.4   -48.4
=================  ======  ======  ======  ======  ======  ======  ======

=================  ======  ======  ======  ======  ======
Frequency (kHz)    10      30      100     300     1000
=================  ======  ======  ======  ======  ======
THD (dB), model    -66.6   -59.0   -48.8   -39.4   -29.6
=================  ======  ======  ======  ======  ======

The plot below adds transistor points from the thd bench at 5 uA to 100 uA
(`signoff sim signoff/keiva.toml thd --corner tt --at amp=...`). Up to
50 uA the model lies within 1.3 dB of them (`make plots`). At 100 uA, twice
the specified range, the transistors give -35.3 dB, where the model stays
near -48 dB,
because the model carries neither the mirror drains leaving their set
points nor the GX sink leaving its range.

.. image:: plots/thd_amplitude.png
   :width: 90 %

The THD rises by about 20 dB a decade of frequency, as the lost current
C_GX dV_GX/dt does, and levels out above 50 uA, where the halves leave weak
inversion. The large-signal model leaves out the second pole of the input
loop (34 MHz to 41 MHz, section 6.3), and its THD was compared with transistors at 50 uA and
100 kHz only.

6.5 Noise
~~~~~~~~~

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the noise below is an estimate from .noise on the pinned copy
at zero input and on the bias generator alone, combined as in section 6.1.
The reset switches are off in the copy, so their sampled (kT/C) noise at
each release is not included.

=======================================  ==================
Figure (tt, input-referred)              Model
=======================================  ==================
Spot noise at 10 kHz                     20.9 pA/rtHz
Spot noise at 100 kHz                    12.2 pA/rtHz
rms, 1 kHz to 1 MHz                      14.3 nA
rms of the core alone, 1 kHz to 1 MHz    11.5 nA
=======================================  ==================

The figures come from the model bench of the same run. The core gives
11.5 nA of the 14.3 nA; the bias lines add the rest, through the 12 IB source
into IN and the 12 IB sink under GX, which copy their noise to the input at
twelve times a unit's current. The rppd resistors of the bias generator make noise in .noise: they
give 17 % of the noise power of VBN.

7. Limits of use
----------------

7.1 Sensor capacitance
~~~~~~~~~~~~~~~~~~~~~~

The input loop is specified with a sensor of 10 MOhm and 10 pF. A larger
sensor capacitance lowers the second pole of the input loop, gm7/C_IN. The
lead network on GX and the buffer that drives the N battery hold the least
margin above 54 deg from 2 pF to 22 pF at tt and ss_cold, and the step
response overshoots by 4 % or less up to 10 pF. The margin falls below
45 deg near 40 pF (41.9 deg at 47 pF at tt), and at 100 pF it is 32.0 deg at
tt and 35.0 deg at ss_cold, so row stability_csen_100p is not met (three
attempts in doc/attempts). A ±50 uA step still settles within 1 % of 50 uA
in 0.53 us at 100 pF and in 2.0 us at 470 pF, but at 1 nF the loop keeps
ringing at tt and the THD at 50 uA rises to -27 dB. A sensor above about
40 pF, such as a large photodiode or an amperometric electrode, needs an
isolation stage ahead of KEIVA.

The table below is from `make sensorcap` with the cells extracted.

.. include:: sweeps/sensorcap.rst
   :start-line: 9

.. image:: plots/pm_sensorcap.png
   :width: 90 %

7.2 Active window
~~~~~~~~~~~~~~~~~

The mirror gates GN and GP are quasi-floating and hold their charge only for
a limited active window. At 85 C the gate tunnelling of the PMOS mirror pair
(about 0.33 nA each at 50 uA, ff) moves GX at about 170 mV/ms while a large
current is held. With -50 uA held at ff_hot the copy error reaches 2.24 %
of 50 uA after 1 ms (window bench, signoff/pending). With +50 uA held at
ff_hot the copy drifts faster and fails the 2 % limit well before 1 ms. The
window bench reads the copy only just after wake-up and after 1 ms, so it
does not establish an active window that holds at 85 C. Each wake-up resets
the charge.

7.3 Supply steps during an active window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class-AB centre is stored against the supply present at release. A slow
supply drop after release moves it by about exp(-dV/(2 n UT)) per side, and
the pseudo-resistors restore it only with their own time constant. The
table below, from `make centre`, gives I(MP1) at zero input for a drop of
60 mV. A supply that moves after release shifts the copy as well. After a
wake-up at 1.32 V, a drop to 1.08 V fails the 2 % copy limit, so a supply
that moves by more than the 60 mV of the table during an active window needs
a new wake-up. A rise by more than the threshold of the supply-rise
detector starts that reset by itself (section 3.1); a drop does not.

.. include:: sweeps/centre.rst
   :start-line: 9

7.4 Hot, low supply
~~~~~~~~~~~~~~~~~~~

At 85 C and 1.08 V the source into IN runs without a cascode, the sink and
its reference diode run near 0.22 V of drain under a regulator that tracks
that level, and a reset lift holds GX at 0.49 V, so the stack fits and the
copy holds at every process (0.73 % to 1.37 % of 50 uA in `make crossings`).
The input loop gain at 100 kHz falls there to 32.8 dB to 34.8 dB, so the
THD margin to the -46 dB stretch is smaller than at 27 C. With -50 uA
present at wake-up the IN hold keeps V(IN) below its running level, and
V(IN) steps by 24 mV (ff) to 89 mV (ss) at release, against the ±20 mV of
row inhold_step at its corners (`signoff sim signoff/keiva.toml
inhold --at vdd=1.08 --at temp=85`, signoff/pending).

7.5 Offset
~~~~~~~~~~

The offset at zero input is I(source) - I(sink) of the class-A path plus the
mismatch of the mirror halves. The table of section 8 (`make mismatch`)
gives its spread over 30 samples at tt, on the design before the
supply-rise detector: sigma 0.32 uA about a mean of 0.10 uA, and one sample
of 30 copied -50 uA with 2.61 % of 50 uA of error. Row offset reads 0.92 uA
over the 30 draws of `signoff run` (limit 1 uA). On the committed design
`make mismatch` gave an offset of -0.51 uA to 0.66 uA (sigma 0.24 uA) over
the 30 samples of the gain bench, and copies above 2 % in 2 of the 29
samples of the function bench that ran (worst 2.16 %). A system that needs
the function row on every die must trim or calibrate the offset at zero
input.

8. Corners, crossings and mismatch
----------------------------------

The crossings of process, supply, temperature and passives were run with
`make crossings` on the function, stability and startup benches, with the
core and the input loop extracted; the table is in doc/sweeps/crossings.rst.
Every crossing wakes, copies within 1.37 % of 50 uA, holds a least margin of
56.8 deg or more, starts its bias within 0.21 us and stores a class-AB
centre of 4.1 uA to 5.2 uA after a supply ramp. The misses are the input
loop gain at 100 kHz at 85 C and 1.08 V at ss, sf and tt (32.8 dB to
33.8 dB, section 7.4) and at ff, 85 C with passives wcs (32.73 dB), against
the 34 dB of row input_loop_gain. Each is listed in signoff/pending. The
same run took the stability bench at 100 pF and 1 nF at each crossing as
well: 28.4 deg to 37.0 deg and 17.1 deg to 24.0 deg of least margin, as
at the named corners (section 7.1 and signoff/pending).

The copy, the injector, the gain error and the offset over 30 fixed-seed
samples at tt were run with `make mismatch`. The table below gives the mean,
the sample sigma, the worst sample and the number of samples outside the
bar. The locked gain row and the offset row run the same 30 samples in CI.
The table is from the design before the supply-rise detector and the
10 um hold replica. Run again on the committed design, `make mismatch`
wrote no table: the function bench of sample 6 stopped with 'timestep too
small' at 3.06 us, as the wake-up timer ended (signoff/pending,
mismatch_stop). The other samples gave a copy error of 0.22 % to 2.16 %
(mean 0.92 %, sigma 0.52 %, 2 of 29 above 2 %), an injector of 46.1 uA to
54.5 uA, a gain error of -0.92 % to 0.76 % and an offset of -0.51 uA to
0.66 uA (30 samples).

.. include:: sweeps/mismatch.rst
   :start-line: 9

The gain holds under mismatch. The offset is now the mismatch of the
reference array, 16 units against 16, and of the mirror halves: sigma
0.32 uA about a mean of 0.10 uA, against 1.52 uA when source and sink copied
two single-unit references of keiva_bias. One sample of 30 still copies
-50 uA with 2.61 % of 50 uA of error, and mean plus three sigma is 1.04 uA
over these draws (section 7.5).

9. Layout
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
spacing rules on both (largest N+ distance to a tie 11.0 um). The views
below are made by layout/plot_core.py from the GDS of `make layout`.

.. image:: ncore_layout.png
   :width: 45 %

.. image:: pcore_layout.png
   :width: 45 %

keiva_inloop (575 um x 122 um) is drawn by layout/keiva_inloop.tcl with
the same procedures. Its devices stand in one strip under a channel of
metal-2 tracks, with the reset and hold lines at the bottom of the channel
and IN, GX and the buffer output at the top, each group between VSS
tracks. The sink M8 and its reference diode form one row of 16 units of
12u/6u, and the source M10, the PMOS reference diode and its copy one row
of 18 units of 18u/3u, each in common-centroid order (the reference units
share the centroid of the copies) with a dummy at each end. MP7, the GX
buffer in its own wells, RB1 and the GX reset switch stand together under
C1. The rppd resistors are straight segments in series, and
layout/extblock.py adds the EXTBlock layer that Magic leaves out. The cell
passes DRC and LVS in `signoff run signoff/keiva_inloop.toml`, whose row
inloop_balance holds the class-A balance of the extracted cell alone, and
`make rules` measures its largest N+ distance to a tie at 14.8 um.

.. image:: inloop_layout.png
   :width: 95 %

The self-test sequencer is placed and routed by the stock OpenROAD flow
(flow/run.sh) on a 110 um x 110 um die, shown in
doc/blocks/keiva_selftest_layout.png.

10. Verification
----------------

10.1 Benches
~~~~~~~~~~~~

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
gain         endpoint slope between +50 uA and -50 uA, and I(OUT) - I(IN) at
             zero input (offset), 30 mismatch samples and every corner
compliance   I(OUT) against V(OUT) swept from 0 to VDD at ±10 uA
wakeup       time from EN to I(OUT) within 1 % of final at 10 uA
supply       supply current after wake-up, class-AB centre, power-down
stability    Tian loop gain of the input loop, the four cascode loops and
             the sink regulator at 0 and ±50 uA; input loop gain at 100 kHz;
             sensor of 10 pF, and of 2 pF, 100 pF and 1 nF for their rows
inhold       wake-up with -50 uA or +50 uA present: V(IN) held through
             reset and its step at release, deviation after RSTS falls
startup      bias current at 95 % of final after an EN edge and after a
             10 us supply ramp with EN high; centre and copy after the ramp
ramp         supply ramp from 0 V in 100 us with EN high (1 us to 1 ms in
             make ramps); supply current and centre at zero input, worst
             copy of 0, +50, -50 and +10 uA
window       -50 uA held for 1 ms after wake-up
selftest     the sequencer in Icarus through d_cosim drives TEN and TSGN;
             steps whose copy at STROBE misses 1 uA, every corner
model        block runs for the model (section 6) and the transistor THD at
             50 uA, 100 kHz; the model's figures and model_thd
inloop_tb    keiva_inloop alone, extracted, IN and GX held: balance of
             the class-A source and sink (signoff/keiva_inloop.toml)
step         ±50 uA sensor steps: overshoot and time to stay within 1 % of
             50 uA (make sensorcap only)
seqtb        self-checking testbench and Icarus reset test of the sequencer
flow         the sequencer through the stock OpenROAD flow, KLayout DRC and
             timing at the slow and fast Liberty corners with a 5 % derate
===========  =================================================================

The stability bench runs the wake-up transient of the whole follower and
records each floating node and its driving plate. It then powers a copy of
the analog core with the follower's bias lines and control levels. The
input loop is broken at IN, between the mirror cascodes and the rest of the
node, because GX reaches the mirrors by two paths (Cbat and the buffer). Each
floating node of the copy is fed through 1 GH from a source that follows its
driving plate with the node's own capacitive ratio, read at 1 MHz where the
pins are open, so the operating point keeps the stored charge and the pins
carry no current at the frequencies of the loops. The bias network and the
sequencer are not part of the copy, and their own loops are not in these
margins. The bench compares the copy's operating point with the transient
at every pinned node and every loop's operating point, 23 nodes a case
(GN, GP, FN3, FN4, FP3, FP4, FS, DN1, DN2, DP1, DP2, AN3, AN4, AP3, AP4, SA,
SINK, IN, OUT, GX, GC, GB and the buffer's reference), and reports the
largest difference with its node (row stability_pins, at most 5 mV).

10.2 Self-test sequencer
~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer's rows are listed below, from `signoff run
signoff/keiva.toml`. seqtb and flow are command benches that no analog
corner bears on, so their rows stand at tt. Setup slack moved between
67.1 ns and 67.8 ns over runs of the flow on this machine. The testbench
(benches/logic/seqtb.sv) models the follower and injector with a settling
time constant of 0.5 us and checks the order of the steps, the current at
each STROBE, the dwell, BUSY, DONE, RDY and a reset in mid-pattern in eight
scenarios. The flow (flow/run.sh) places and routes 137 cells on a 110 um x
110 um die. Its own make lvs fails as installed and is not run, and the
routed netlist is not simulated.

===================  =====================================  ========  ==========
Row                  Figure                                 Limit     Result
===================  =====================================  ========  ==========
logic_bench          failed checks of the testbench         0         0
logic_reset          outputs unknown after reset (Icarus)   0         0
logic_violations     route and KLayout DRC violations       0         0
logic_setup_slack    worst setup slack, slow and fast       ≥ 0 ns    67.1 ns
logic_hold_slack     worst hold slack, slow and fast        ≥ 0 ns    0.19 ns
===================  =====================================  ========  ==========

The selftest bench runs the same RTL, compiled by Icarus, against the whole
follower at transistor level. The copy error at each STROBE is taken against
the current that enters IN (sensor and injector), as in the function bench.
The table below gives its figures, from the `signoff run` that gives the
README's results, with the mirror core and the input loop extracted.

=============================  =========  =========  =========
Figure                         tt         ss_cold    ff_hot
=============================  =========  =========  =========
Steps outside 1 uA at STROBE   0          0          0
Worst copy error at STROBE     0.33 %     0.43 %     0.35 %
Settling after a step          0.09 us    0.09 us    0.11 us
Strobes seen                   7          7          7
=============================  =========  =========  =========

The same bench at tt with 1.08 V at 85 C and at -40 C (`signoff sim
signoff/keiva.toml selftest --corner tt --at vdd=1.08 --at temp=85`, and
`temp=-40`) also gave no step outside 1 uA, with worst copy errors of 0.87 %
and 0.39 % of 50 uA.

10.3 Planted faults
~~~~~~~~~~~~~~~~~~~

Each planted fault is a patch in tests/faults/ that signoff applies to a copy
of the project, and each must fail the row named below. The faults are
listed in the table, with the figures of the `signoff run` that gives the
README's results.

=====================  ===============  =========================================  ==================
Fault                  Part             Slip                                       Caught by
=====================  ===============  =========================================  ==================
cbat_plate_on_vdd      keiva_phalf      Cbat's lower plate on VDD, not GX          function_tt
vdtn_strong_inversion  keiva_bias       VDTN replica with the strong-inversion     not caught (listed
                                        ratio                                      miss)
mp7_ratio_4ib          keiva_inloop     GX sink and source written for 4 IB,       vin_excursion
                                        not 12 IB, in schematic and layout         (32.7 mV at ff_hot)
sink_unit_half_width   keiva_inloop     one unit of the sink's reference diode     offset_nominal
                                        at half width, schematic and layout        (-10.5 uA at ff_hot)
c2_unit_open           keiva_ncore      one C2 unit left unconnected               lvs
selftest_sign_order    keiva_selftest   -50 uA and +50 uA steps swapped            logic_bench (38
                                                                                   failures)
=====================  ===============  =========================================  ==================

The VDTN fault moves both mirror drains together, so the copy holds and the
compliance even widens (0.90 V against 0.88 V at ss_cold), so it is kept as a
listed miss in signoff/pending.

The MP7 fault also moves the model. The table below compares the model
bench at tt on the design and with tests/faults/mp7_ratio_4ib.patch applied
to a copy (`signoff sim signoff/keiva.toml model --corner tt` there).

=======================================  ==========  ==========
Model figure at tt                       Design      MP7 at 4 IB
=======================================  ==========  ==========
Second pole of the input loop, 0 uA      38.2 MHz    12.0 MHz
Second pole of the input loop, -50 uA    34.2 MHz    13.5 MHz
Phase margin of the input loop, -50 uA   67.3 deg    52.3 deg
r_GX                                     6.3 MOhm    28.6 MOhm
Loop gain at 100 kHz, 0 uA               35.2 dB     35.3 dB
Input noise, rms 1 kHz to 1 MHz          14.3 nA     9.8 nA
Offset current at zero input             +124 nA     +156 nA
THD, 50 uA at 100 kHz                    -48.8 dB    -49.0 dB
=======================================  ==========  ==========

The design column is the model bench of the `signoff run` that gives the
README's results. The second pole is taken from the phase margin at the
unity-gain frequency, with one pole at GX and one more. The loop gain at
100 kHz does not move, because it is set by the mirror's gm and C_GX. The
second pole falls to a third, r_GX rises four and a half times and the noise
of the source and sink falls with their current, so the fault shows in the
margin and in the noise estimate rather than in the THD.

10.4 Solver
~~~~~~~~~~~

The solver runs with `method=gear reltol=1e-4 trtol=1 abstol=1e-10
cshunt=1e-16 rshunt=1e12 vntol=1e-5`, and every bench starts from a supply
ramp without an operating point. Without the shunts the supply bench stopped
with 'timestep too small' at ss_cold, and with the default trtol two of 30
gain samples did, so both stay. With the default abstol of 1 pA the function
and input benches stopped with 'timestep too small' at ss_cold as the RSTS
delay ended, and the ramp bench at tt as the rise detector pulled DET low at
81.5 us, each time with the step down to 6e-21 s. In the input bench a
tighter vntol, a gmin of 10 pS, the default trtol or an itl4 of up to 100 stopped
at the same instant, while a tmax of 1 ns to 4 ns or an abstol of 10 pA ran
past it. The ramp bench with 10 pA stopped at 90.3 us on the same DET edge,
and with 100 pA both ran. That current tolerance is 0.1 % of the power-down
current at ff_hot. It does not mend the DET edge itself: one of three
mismatch samples of the ramp bench at tt still stopped there, at 97.5 us
(signoff/pending). The 1 TOhm shunt gives the
smallest floating gate (0.3 pF) a time constant of 0.3 s, over 300 times the
longest bench.
