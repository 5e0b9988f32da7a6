==========
keiva_bias
==========

1. Design
=========

keiva_bias is the bias reference of the KEIVA follower. IB is the sum of two
currents that move in opposite directions with temperature, I1 from a PTAT
core and I2 from a VSG/R branch, so that the temperature term cancels and
the spread of IB is set mainly by the rppd sheet resistance. IB is 4.95 uA
at tt. The schematic xschem/keiva_bias.sch is written by
xschem/keiva_bias_gen.py, which holds the device list and its parameters and
must be rerun after every change.

The PTAT core is a beta multiplier in weak inversion (MNA against K = 4
units MNB over RS, w=8u l=2u per unit). I1 = n UT ln(K) / RS is about
1.27 uA at tt. Every core device is low-voltage cascoded on VBNC or VBPC, so
I1 does not follow VDD.

The VSG/R branch forces the source-gate voltage of MV1 (w=20u l=2u, biased
at I1 by MNV) across RV. MV2 closes the loop and delivers I2 = VSG(MV1) / RV,
about 3.7 uA at tt, which falls with temperature as VSG(MV1) does. I2 flows straight into VBN, where a cascoded PMOS copy of I1 (MPL) adds the
PTAT part. The ratio of RS to RV is chosen so that IB rises by about 2 %
from -40 C to 85 C.

The NMOS reference (MNL under MNLC) carries IB and sets VBN. A cascoded NMOS
unit on VBN feeds the PMOS reference (MPR under MPRC), which sets VBP. Both
references are low-voltage cascoded, so the reference units sit at the same
drain voltage as every unit copy in the core. The NMOS unit is sg13_lv_nmos
w=2u l=2u and the PMOS unit is sg13_lv_pmos w=4u l=2u, each stacked under a
cascode of l=0.5u.

The cascode gates VBNC and VBPC come from stacks after "A Simple Biasing
Circuit for Low-Voltage MOS Cascode Current Mirrors at Any Current Level"
(Section 4). Each stack runs at IB/2 and holds two cascode devices over eight
unit devices in series, all with the same gate. This acts as one cascode over
a unit of ratio 1/4 at IB and holds the unit drain near its saturation voltage
plus 50 mV at tt.

VDTN and VDTP are inversion-level replicas of the same kind. A diode-connected
top device runs at the current density of MN1 (or MP1) at 55 uA. Beneath it
sits a series device of r = 5 fingers with the same gate. The ratio follows
from the inversion level of MN1, which is near 5. Strong inversion would give
r = 3 and weak inversion about 54. The ACM estimate was 7, and simulation
against the model's saturation voltage of MN1 trimmed it to 5. With r = 3,
VDTN falls from 0.132 V to 0.094 V at tt.

VB comes from a PMOS replica of MP7 (w=4u l=0.5u) fed by 2 I1 from the PTAT
core, over RB. V(IN) is therefore VB + VSG. VB rises with temperature and VSG
falls, as in the first cut, where VB followed the old IB. The replica runs at
the density of MP7 at tt only, because IB no longer follows I1.

VNQ is four MN1 fingers (w=10u l=2u each) at IB/2, and VPQ is eight MP1
fingers (w=10u l=1u each) at IB/2. Both are at the density of their mirror at
IB. During start-up each replica gets 2 IB more and 16 (or 32) more fingers at
the same density, so the 5 pF loads are charged close to their final level
before the boost ends.

2. Start-up and IBOK
====================

The start-up circuit feeds vbn1, the gate of the PTAT core, from VDD through
a long PMOS (MST2, l=6u). It also holds VBPC low and VBNC high, because
otherwise VBP runs away before the cascode biases exist. The VSG/R branch
needs no start-up of its own, because MNV biases it from the core. Start-up
ends when the current comparator trips. The comparator sets IB/4 from a PMOS
copy against two NMOS units that share RK. At low current the NMOS side is
stronger, so the comparator node (ok) stays low at zero bias. A 100 fF
cap_cmim also holds ok low while VDD ramps with ENI tied high.

ok has no keeper. As ok rises the start-up current fades, which lowers IB and
slows ok, so the loop is negative feedback and cannot snap. The trip point
lies below the final IB at every corner, so ok crosses VDD/2 once per
wake-up (section 6). The first cut latched ok with a keeper, and
ngspice stopped there with "Timestep too small" at ss_cold and ff_hot.

While ok is high, RT (about 350 kOhm) charges CT (about 2 pF) from VDD, and
IBOK rises when the timer node crosses the threshold of an inverter. The
timer node has no keeper either, and IBOK drives nothing in the bias. An RC
delay is used because a current copied from IB would vary over the corners
in the wrong direction. The timer has no device on a bias line, because a
timer source on VBP dumped its channel charge onto VBP as it left
saturation.

In power-down every current source is cut off. Every path from VDD to VSS
holds an off PMOS or an off NMOS of l=0.13u, and no node is pulled to VDD
over a long NMOS. MPVS stacks with MV2 and MNRS sits under the PMOS
reference cascode for this reason. ok and the timer node are held at VSS,
so IBOK is low. Once started, the start-up path, the comparator logic and
the timer draw no static current.

3. IB over corners and crossings
================================

IB must stay within 4.0 uA to 6.0 uA, because the test injector gives 10 IB
and its rows ask for 40 uA to 60 uA. The table below gives IB in uA at each
process and passives corner, at both ends of the temperature and supply
ranges. Passives follow the process (typical for tt, sf and fs, wcs for ss
and bcs for ff), and the rows marked as swapped set the passives against
the transistors.

==================== ========= ========= ========= =========
Process, passives    -40 C     -40 C     85 C      85 C
                     1.08 V    1.32 V    1.08 V    1.32 V
==================== ========= ========= ========= =========
tt, typical          4.83      4.91      4.92      5.02
sf, typical          4.58      4.66      4.66      4.76
fs, typical          5.06      5.15      5.15      5.27
ss, wcs              4.70      4.79      4.74      4.86
ff, bcs              4.95      5.03      5.11      5.21
ss, bcs (swapped)    5.83      5.96      5.93      6.13
ff, wcs (swapped)    3.96      4.03      4.03      4.10
==================== ========= ========= ========= =========

The three corners give 4.95 uA (tt), 4.70 uA (ss_cold) and 5.21 uA (ff_hot).
Two swapped points miss the window, ss with passives bcs at 85 C and 1.32 V
(6.13 uA) and ff with passives wcs at -40 C and 1.08 V (3.96 uA). The
swapped corners at the named corners' own temperature and supply give
5.83 uA (ss_cold with bcs) and 4.10 uA (ff_hot with wcs).

The split of the spread is as follows. rppd alone moves IB by +11 % and
-9 %. The VSG of MV1 moves with the threshold by about ±8 % of the sum at ss
and ff, and the PTAT part does not. Temperature moves IB by about 2 % and
VDD by about 1.7 %. The supply term comes from MNV, whose drain follows VDD
and which cannot be cascoded at 1.08 V.

The other outputs at the corners are listed below. VDD - VPQ and VDD - VDTP
are measured from VDD. V(IN) is taken on the MP7 copy of the testbench at
12 IB.

=========================== ======= ======= ======= ======= =======
Quantity                    tt      ss_cold ff_hot  lowest  highest
=========================== ======= ======= ======= ======= =======
VB (V)                      0.202   0.142   0.264   0.142   0.264
V(IN) of the MP7 copy (V)   0.711   0.703   0.715   0.620   0.803
VDTN (V)                    0.131   0.109   0.154   0.098   0.170
VDD - VDTP (V)              0.126   0.109   0.139   0.101   0.152
VNQ (V)                     0.167   0.257   0.086   0.076   0.264
VDD - VPQ (V)               0.312   0.404   0.216   0.205   0.411
=========================== ======= ======= ======= ======= =======

The last two columns cover the 28 crossings of the first table. The first
cut gave V(IN) of 0.725 V (tt), 0.705 V (ss_cold) and 0.750 V (ff_hot).
V(IN) is highest at ss with passives bcs, 85 C and 1.32 V, where 0.52 V
remain to VDD. At 1.08 V its highest value is 0.753 V (ss, bcs, 85 C). VNQ
and VPQ track IB, because both replicas run from VBN and VBP.

4. Ports
========

The ports are listed below in the order of the .subckt.

====== ========= ================================================ ==========
Port   Type      Function                                         Off level
====== ========= ================================================ ==========
VDD    supply    1.08 V to 1.32 V
VSS    supply    ground and substrate
ENI    digital   enable, high for operation
ENIB   digital   complement of ENI
IBOK   digital   high once IB and every output have settled,      VSS
                 held high until ENI falls
VBN    analog    gate of the NMOS unit                            VSS
VBNC   analog    gate of the NMOS cascode unit                    VSS
VBP    analog    gate of the PMOS unit                            VDD
VBPC   analog    gate of the PMOS cascode unit                    VDD
VB     analog    gate of MP7                                      VDD
VDTN   analog    set point of the NMOS mirror drains              VSS
VDTP   analog    set point of the PMOS mirror drains              VDD
VNQ    analog    quiescent replica of MN1                         VSS
VPQ    analog    quiescent replica of MP1                         VDD
====== ========= ================================================ ==========

5. Operating point
==================

The settled values below come from benches/blocks/bias_tb.sp, with the block
enabled and its loads attached (5 pF on VNQ and VPQ, 1 pF on VDTN and VDTP).
Unit errors are relative to IB at the same corner. MN1 and MP1 saturation
voltages are the model's vdss at 55 uA.

======================================== ========= ========= =========
Quantity                                 tt        ss_cold   ff_hot
======================================== ========= ========= =========
IB (uA)                                  4.95      4.70      5.21
I1, PTAT core (uA)                       1.27      0.82      1.82
I2, VSG/R branch (uA)                    3.68      3.89      3.39
Supply current, enabled (uA)             29.4      25.4      34.0
Supply current, power-down (nA)          0.68      0.14      26.6
Supply current, after a wake-up (nA)     3.1       1.5       27.4
VBN (V)                                  0.402     0.459     0.350
VBNC (V)                                 0.605     0.625     0.591
VDD - VBP (V)                            0.587     0.633     0.529
VDD - VBPC (V)                           0.857     0.856     0.835
MP7 copy current (uA)                    59.5      56.2      63.1
MN1 saturation voltage (V)               0.137     0.109     0.162
MP1 saturation voltage (V)               0.133     0.109     0.153
NMOS unit at 0.6 V drain, error (%)      +0.45     +0.34     +0.85
PMOS unit at VDD - 0.6 V, error (%)      +0.35     -0.25     +1.05
NMOS unit drain (V)                      0.227     0.173     0.282
PMOS unit drain below VDD (V)            0.327     0.273     0.369
======================================== ========= ========= =========

The power-down current after a wake-up is taken 2.9 us after ENI falls, while
the leakage is still decaying. The largest leakers at ff_hot are the 0.13 um
switches under RB and in the IBOK driver (about 4 nA each) and the stack of
MPVS and MV2 (2.3 nA). The enabled supply current at tt splits into about
13.7 uA for the references and the PTAT core, 2.5 uA each for VB, VNQ, VPQ,
VBNC and VBPC, 1.25 uA each for VDTN and VDTP, and about 1.3 uA for the
current comparator. It reaches 37.5 uA at ss with passives bcs, 85 C and
1.32 V.

The PMOS unit error follows VDD (at tt and -40 C, +0.01 % at 1.08 V and
+0.57 % at 1.32 V), because the P reference is a copy of the N reference
and the test unit sits at VDD - 0.6 V.

6. Wake-up timing
=================

ENI is driven through 1 kOhm with 2 ns edges. It rises at 2 us, falls at
8 us and rises again at 11 us. Times are taken from the ENI edge. The ramp
case raises VDD from 0 V in 10 us with ENI tied to VDD. The results are
listed below.

================================================ ======= ======= =======
Quantity                                         tt      ss_cold ff_hot
================================================ ======= ======= =======
IB at 95 % of final, first crossing (us)         0.10    0.13    0.08
Comparator node ok at VDD/2 (us)                 0.26    0.31    0.25
IB peak over final IB                            1.35    1.21    1.41
IBOK rising, first wake-up (us)                  0.78    0.93    0.67
IBOK rising, second wake-up (us)                 0.77    0.90    0.67
IBOK falling after ENI falls (ns)                8.2     15.3    5.6
IB error when IBOK rises (%)                     0.01    0.01    0.01
VNQ within 5 mV, ahead of IBOK (us)              0.53    0.50    0.47
VPQ within 5 mV, ahead of IBOK (us)              0.58    0.64    0.52
Largest output error at IBOK over its limit      0.05    0.01    0.26
IBOK crossings of 10 %, 50 % and 90 % of VDD     3       3       3
ok crossings of VDD/2                            3       3       3
Ramp, VDD when IB reaches 95 % (V)               0.88    1.02    0.90
Ramp, VDD when IBOK rises (V)                    0.68    0.78    0.66
Ramp, IBOK crossings of VDD/2                    1       1       1
================================================ ======= ======= =======

Three crossings are one rising edge per wake-up and one falling edge, with
no chatter. IB and every output must be within 2 % of their final value
when IBOK rises, or within 3 mV where that is larger. The level of VBP,
VBPC, VDTP and VPQ is measured from VDD. The largest ratio of error to limit
over VBN, VBNC, VB, VDTN, VNQ, VBP, VBPC, VDTP and VPQ and both wake-ups is
given in the table. Over the 28 crossings of section 3 every run gave three
crossings of IBOK and of ok, IBOK rose 0.61 us to 0.98 us after ENI, and
the largest ratio was 0.31.

The testbench was also run at tt with mos_tt_mismatch and seeds 1 to 10.
Every run finished, and IBOK and ok crossed VDD/2 exactly three times. IB
ranged from 4.83 uA to 5.07 uA and the enabled supply current from 28.3 uA
to 31.2 uA. IBOK rose 0.76 us to 0.80 us after ENI, and every output was
within 6 % of its limit.

Every output sits at its off level in power-down, before the first wake-up
and after the put-down, and IBOK is low, at all three corners.

7. Design failures
==================

The failures met during design are listed below, with cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - IB oscillated between 12 uA and 20 uA after start-up.
     - The comparator tripped above the natural IB, so start-up switched
       on and off forever.
     - RK raised so that the comparator trips below the final IB.
   * - Cascoded units gave 33 % less than IB.
     - The cascode stacks were too strong and put the unit drain at 0.06 V.
     - More unit fingers in series in each stack.
   * - NMOS units gave 6 % to 9 % less than IB.
     - The diode reference ran at 0.40 V drain and the units at VDsat plus
       50 mV.
     - Both core references low-voltage cascoded.
   * - No start on the supply ramp at ff_hot (IB stuck at 14 nA).
     - The comparator's PMOS copy conducted while the core cascodes were
       still off, so start-up stopped.
     - A cascode on VBPC in the comparator's PMOS path.
   * - No start on the supply ramp at ss_cold.
     - The comparator node floated up with VDD through coupling.
     - A 100 fF cap_cmim from that node to VSS.
   * - IB overshot to 25 uA to 31 uA at start-up.
     - VBP was pulled low while VBPC was still high, and the P units ran
       away once the cascode bias formed.
     - Start-up holds VBPC low and VBNC high while it is active.
   * - VNQ and VPQ took up to 0.7 us to settle into 5 pF.
     - IB/2 charged 5 pF from the power-down level.
     - Boost with 2 IB and more fingers at the same density during
       start-up.
   * - In the whole follower, IBOK, the start-up node and the boost
       switches toggled within 0.1 ns and the transient stopped with
       "Timestep too small".
     - IBOK ended start-up and the boost, IB moved and the comparator
       crossed back.
     - The comparator is latched until ENIB rises, and IBOK comes from a
       timer started by the latch.
   * - IBOK rose while IB was 1.8 times its final value.
     - IBOK was the comparator output, which trips during the start-up
       overshoot.
     - IBOK rises only when the timer ends, after the bias has settled.
   * - VBPC settled only 1.4 us after ENI at tt.
     - The stack ran at IB/4 through 20 long devices in series with a large
       gate area.
     - Stacks run at IB/2 with half the series devices.
   * - When IBOK rose, IB fell by 12 % and VBPC moved by about 20 mV.
     - The timer current came from eight P units on VBP, which left
       saturation as the timer node reached VDD.
     - The timer has no device on a bias line.
   * - With a small PMOS on VBP as the timer source, IBOK rose 1.18 us
       after ENI at ss_cold, while at ff_hot IB was still 2.8 % off when
       IBOK rose.
     - The current scales with IB, but the settling time does not.
     - RC timer from rppd and cap_cmim.
   * - The transient stopped with "Timestep too small" as the comparator
       latched on the second wake-up at tt.
     - The keeper (l=0.13u) made the snap of ok very fast.
     - Keeper MPKL1 lengthened to l=1u.
   * - In the whole follower at ss_cold, ngspice stopped with "Timestep too
       small" as IBOK rose.
     - A second keeper on the timer node made IBOK regenerative at the
       inverter threshold.
     - Keeper removed; the timer node needs none.
   * - In the whole follower at ss_cold and ff_hot, ngspice stopped with
       "Timestep too small" in the startup bench as ok latched.
     - The keeper on ok was regenerative, and the comparator node crossed
       the inverter threshold slowly.
     - Keeper removed. Start-up fades as ok rises, which is negative
       feedback, and the trip point sits far below IB.
   * - IB ran from 3.4 uA (ss_cold) to 7.2 uA (ff_hot).
     - The beta multiplier in moderate inversion gave a current that rose
       with temperature and with 1/R squared.
     - PTAT core in weak inversion plus a VSG/R branch, summed in VBN.
   * - IB fell to 3.1 uA at ss, 1.08 V, -40 C with passives bcs.
     - A 0.13 um NMOS switch in series with MV2 was starved, with its source
       at VBN and its gate at VDD.
     - PMOS switch MPVS between RV and MV2, gated by ENIB.
   * - Power-down current 35 nA at ff_hot, 13 nA above the first cut.
     - The P reference had no 0.13 um switch, and MV2 (w=20u l=0.5u) leaked
       from RV into VBN.
     - MNRS under the P reference cascode, and MPVS in series with MV2.

8. Limits
=========

IB holds 4.0 uA to 6.0 uA at the three corners, at every process corner
from -40 C to 85 C and 1.08 V to 1.32 V with its own passives, and at the
swapped passives at the named corners' own temperature and supply. At the
far ends of the swapped corners it reaches 6.13 uA and 3.96 uA (section 3).
The threshold spread of MV1 and the rppd spread together leave no margin
there. A junction-based CTAT term would remove the threshold term, but at
1.08 V it needs an amplifier whose inputs sit at the diode voltage, and none
is built.

IBOK rises 0.93 us after ENI at ss_cold and 0.98 us at ss, 85 C and 1.08 V.
The settling time depends on the gate load on VBP, VBPC and VB. The
testbench carries the MP7 copy and its twelve units only, so heavier loads
in the follower will use up part of the margin to IBOK.

IB overshoots to 1.21 to 1.41 times its final value during start-up. The
overshoot is over before IBOK rises.

On a supply ramp with ENI tied high, IBOK rises at VDD = 0.66 V to 0.78 V,
while IB reaches 95 % of final at VDD = 0.88 V to 1.02 V. The timer cannot
tell that VDD is still rising. Both happen before the ramp ends, and the
supply detector of keiva_wake must hold RSTF until VDD is good.

VB runs at the density of MP7 only at tt. At ss with passives bcs the MP7
copy carries 69 uA to 74 uA against 2 I1 in the replica, so V(IN) moves with
the process more than in the first cut (0.620 V to 0.803 V over the
crossings against 0.705 V to 0.750 V at the three corners before).

9. Testbench
============

benches/blocks/bias_tb.sp simulates the xschem netlist
build/xschem/keiva_bias.spice with the solver options of signoff/keiva.toml.
Its corner block holds tt. For ss_cold it is changed to mos_ss, res_wcs,
cap_wcs, -40 C and 1.08 V, and for ff_hot to mos_ff, res_bcs, cap_bcs, 85 C
and 1.32 V. A mismatch run uses mos_tt_mismatch and adds .option seed=N.
Every figure is printed as "name = value". The figures of sections 3, 5 and
6 come from the schematic. The crossings of section 3 were run from
build/blocks (after `make blocks`) as below, one deck for each point.

.. code-block:: sh

   for point in "tt typ 27 1.2" "ss wcs -40 1.08" "ss bcs 85 1.32"; do
     set -- $point
     sed -e "s/mos_tt/mos_$1/" -e "s/res_typ/res_$2/" -e "s/cap_typ/cap_$2/" \
         -e "s/^.temp 27/.temp $3/" -e "s/^.param vdd=1.2/.param vdd=$4/" \
         ../../benches/blocks/bias_tb.sp > bias_$1_$2_$3_$4.sp
     PDK=ihp-sg13g2 ngspice -b bias_$1_$2_$3_$4.sp > bias_$1_$2_$3_$4.log
   done

The loop lists three of the 29 points. The others follow the first table of
section 3.
