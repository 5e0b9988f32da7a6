==========
keiva_wake
==========

1. Design
=========

keiva_wake buffers the enable of the follower and sequences the reset of its floating gates after
each wake-up. It contains a supply detector with its own reference, a supply-settled hold, a
supply-rise detector, a minimum-time timer on a cap_cmim, and the drivers of the reset phases RSTF
and RSTS. Every gate is
static CMOS drawn from sg13_lv transistors in the schematic (xschem/keiva_wake.sch, typed out by
xschem/keiva_wake_gen.py).

The supply detector is a replica of the follower's tightest headroom stack, which is the mirror
input MP1 over MN1 at full scale. A diode-connected PMOS (w=2u, l=1u) over an rppd of 400 kOhm over
a diode-connected NMOS (w=1u, l=2u) carries (VDD - VSG - VGS)/R, so its current grows only once the
supply exceeds both gate voltages. A reference branch without the NMOS diode carries (VDD - VSG)/R
through an equal rppd. The compare node DET_X is pulled up by a copy of the reference (ratio 0.3)
and pulled down by a copy of the replica (ratio 1), so DET rises once the replica current exceeds
0.3 of the reference current. The trip is then near VSG + 1.4 VGS, which follows the headroom the
follower itself needs over process and temperature, and it depends on the ratio of two equal
resistors only. Once DET is high a further copy of 0.3 of the replica is switched in, which gives
the hysteresis. Nothing in the detector takes current from VBP, so it works while the bias is
still starting.

The supply-settled hold compares the rise of VDD with a threshold slope. A 1 pF cap_cmim from VDD
drives a diode-connected NMOS, so its current is C dVDD/dt while the supply rises. Four times that
current is compared with 1/13 of the detector reference. While the supply rises faster than the
threshold slope, the node RAMP_Q is low and the minimum timer cannot start. RAMP_Q moves slowly
as the diode current decays, so three inverters sharpen its edge before any gate uses it. When
the ramp ends the hold ends within 0.3 us to 3.9 us. Once RDY has risen the hold is ignored. The
hold therefore acts as the power-on delay for ramps faster than its threshold slope, and it never
runs after an EN edge on a settled supply.

The supply-rise detector covers every slower ramp and any later rise of the supply. A 0.25 pF
cap_cmim couples VDD onto RISE_X, which two series NMOS tie to the timer diode TIM_G while RSTS is
high and the timer capacitor is still near VDD. RISE_X therefore holds a sample taken early in the
minimum time and follows VDD upwards from it (0.88 of each step at tt). It drives two timer fingers
(MXN) against a PMOS copy of 1.5 times their current from VBP (MXP), so the compare node RISE_Q
falls once VDD has risen by about 26 mV at tt. The fingers run near moderate inversion, and the
opening switches leave a few millivolts on RISE_X, so the threshold is wider than n UT ln 1.5.
RISE_Q drives the PMOS MDB onto DET_X, so DET falls and the sequence returns to reset as it does
below the trip. MDB is fed through MDE1, on once RSTS has fallen, and MDE2, on while the timer
capacitor is low. The comparator is therefore ignored while the reset is held with the timer
precharged, and a repeated reset keeps DET low until the timer is precharged again, so every reset
runs the full minimum time. A ramp slower than the hold thus releases the follower several times,
and the last release lies less than one threshold below the final supply. A falling supply leaves
RISE_Q high. In power-down RISE_Q is held at VSS by MXD, because a long NMOS with its drain at VDD
leaks 8 nA/um (l=2u) to 13 nA/um (l=0.5u) at ff and 85 C, against 1.9 nA/um at l=0.13u.

The minimum timer takes its current from a quarter copy of the bias unit on VBP (1.25 uA),
mirrored into an NMOS diode of two 1 um fingers (0.63 uA each), which also serve as the reference
of the rise detector. MTK empties TIM_G and the rise sample when EN falls. The timer's cap_cmim
(22.5 um square, 0.76 pF) is precharged to VDD and discharged by one finger once EN, DET and the
hold allow. Its size sets the minimum time near 0.8 us at tt, because a repeated reset after a
supply rise has no bias start to wait for: resetting GN, GP and their replicas kicks GX through
the batteries, and GX must settle back to its reset level before RSTF falls. An inverter with a threshold near
0.55 V at every corner ends the interval. The RSTS delay works the same way on an 8.2 um square
capacitor with one finger. Both sinks stay on while EN is high and hold their capacitors at VSS
after the interval, since a hold switched by RDY would close a regenerative loop around each
slow capacitor edge.

RSTF falls when EN, IBOK, DET and the timer output are all high. RSTS falls when the RSTS delay has
run, and RDY senses the RSTS pin itself, so RDY always rises after RSTS has fallen. When EN falls
or DET falls, the release gate drops at once, so RSTF and RSTS rise and RDY falls within a few gate
delays.

Power-down leakage sets the sizing of every gate. At ff and 85 C an off NMOS of l=0.13u leaks
1.9 nA/um, an off PMOS of l=0.13u leaks 4.2 nA/um and an NMOS gate held at VDD leaks 2 nA/um2 to
5 nA/um2 by tunnelling. Outputs that are high in power-down therefore pull down through two stacked
l=0.13u NMOS, outputs that are low in power-down pull up through a PMOS of l=0.35u or longer (l=0.5u
on the large drivers), and NMOS gates that sit at VDD in power-down are kept narrow. The detector
branches and the hold's compare device are switched at their foot by two stacked l=0.13u NMOS.
Every path from VDD to VSS in power-down holds an off PMOS or an off NMOS of l=0.13u.

2. Pins
=======

The pins are listed below in the order of the subcircuit.

===== ===== ================================================================================
Pin   Type  Function
===== ===== ================================================================================
VDD   power supply, 1.08 V to 1.32 V
VSS   power ground
EN    in    enable, 1.2 V CMOS through 1 kOhm, low for power-down
IBOK  in    bias current good, from keiva_bias
VBP   in    gate of the bias PMOS unit (w=4u, l=2u, 5 uA), VDD in power-down, timers only
ENI   out   buffered enable, 2 pF load
ENIB  out   complement of ENI, 2 pF load
RSTF  out   floating-gate reset, high in power-down and during wake-up, 1 pF load
RSTFB out   complement of RSTF, 1 pF load
RSTS  out   sense-plate reset and input clamp, falls after RSTF, 1 pF load
RSTSB out   complement of RSTS, 1 pF load
RDY   out   high once RSTS has fallen, low in power-down
===== ===== ================================================================================

3. Operation
============

After EN rises with the supply already good, ENI rises and the minimum timer starts as soon as
TIM_G has charged the rise sample. RSTF
stays high until the timer has run and IBOK and DET are high. RSTS falls about 100 ns after RSTF
and RDY follows within 3 ns. The timers take their current from VBP, so a real bias starts them
only once it runs and the minimum time then counts from the bias start.

When EN falls at any point of the sequence, ENI falls, RSTF and RSTS rise and RDY falls within
5 ns, and the timers are precharged. A later rise of EN starts a fresh sequence.

When the supply ramps with EN tied to VDD, DET rises at the trip and the hold keeps the timer
precharged until the ramp has ended. The minimum timer then runs, so RSTF falls 1.10 us to 4.10 us
after the end of a ramp of 0 V to the supply in 10 us (tt, ss_cold and ff_hot, section 4.1). A ramp
slower than the hold's threshold slope is released at the trip, and the rise detector then
repeats the reset each time VDD has risen by its threshold, until the ramp ends. A supply that
falls below the falling trip returns the block to reset, and the next release again waits for a
settled supply.

After RDY, a rise of VDD by more than the rise threshold returns the block to reset: RDY falls,
RSTF and RSTS rise, and RDY rises again after the minimum time and the RSTS delay (0.83 us at
tt). A drop of the supply after RDY does not reset the block.

4. Results
==========

4.1 Sequence and supply current
-------------------------------

The testbench benches/blocks/wake_tb.sp holds the block with 2 pF on ENI and ENIB, 1 pF on each
reset output and 20 fF on RDY. EN is driven through 1 kOhm with 2 ns edges. IBOK is an ideal
source, and VBP comes from a diode-connected w=4u l=2u PMOS fed by an ideal 5 uA sink that is on
while EN is high. The detector and the hold take nothing from this stand-in. The transient starts
without an operating point, and every supply rises from 0 V. Times run from the 50 % point of the
EN source and edges are 10 % to 90 %. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, res and cap wcs) and ff_hot (ff, 1.32 V, 85 C, res and cap bcs). The figures in the table
below are from the schematic, run as described in section 4.3.

============================================== ========== ========== ========== ===============
Figure                                          tt         ss_cold    ff_hot     Required
============================================== ========== ========== ========== ===============
EN to RSTF fall, IBOK 0.5 us after EN           0.797 us   0.877 us   0.754 us
EN to RSTF fall, IBOK 50 ns after EN (timer)    0.797 us   0.877 us   0.754 us   see text
EN to RSTF fall, IBOK 2 us after EN             2.002 us   2.004 us   2.002 us
RSTF fall to RSTS fall                          98 ns      110 ns     95 ns      80 ns to 150 ns
RSTS fall to RDY rise                           1.9 ns     2.6 ns     1.5 ns     after RSTS
EN fall to ENI fall                             2.9 ns     4.2 ns     2.2 ns
EN fall to RSTF rise                            1.9 ns     2.9 ns     1.3 ns
EN fall to RSTS rise                            2.2 ns     3.3 ns     1.5 ns
EN fall to RDY fall                             2.7 ns     4.5 ns     1.7 ns
Re-enable after a mid-sequence EN low to RSTF   0.798 us   0.878 us   0.754 us
Slowest edge of ENI and ENIB                    4.2 ns     4.7 ns     3.8 ns     under 5 ns
Slowest edge of RSTF, RSTFB, RSTS and RSTSB     3.9 ns     4.4 ns     3.6 ns     under 5 ns
Hold end after a ramp to the corner supply      1.25 us    3.25 us    0.46 us
RSTF fall after the end of that ramp            1.92 us    4.10 us    1.10 us    after the ramp
Hold end after a ramp to 1.32 V                 1.13 us    2.40 us    0.46 us
RSTF fall after the end of the 1.32 V ramp      1.83 us    3.20 us    1.10 us    after the ramp
DET after 30 mV supply steps, lowest            1.170 V    1.050 V    1.290 V    high
RSTF after 30 mV supply steps, highest          53 uV      60 uV      60 uV      low
Last RSTS fall after the end of a 100 us ramp   -1.35 us   2.02 us    -0.59 us
VDD below final at that fall                    16.2 mV    0 mV       7.8 mV     one threshold
Rise of VDD after RDY to RDY fall               26.2 mV    26.3 mV    25.1 mV
RDY low after that rise                         0.83 us    0.89 us    0.80 us
Next rise to RDY fall                           24.2 mV    22.5 mV    24.0 mV
Supply current after RDY                        6.34 uA    4.91 uA    8.16 uA
Supply current in power-down                    1.18 nA    0.38 nA    19.84 nA   20 nA at ff_hot
============================================== ========== ========== ========== ===============

In the interrupted case RSTF stayed at VDD throughout the low phase of EN. The power-down figure
includes the 1 TOhm node shunts of the testbench and the tail of the settling that follows the
supply ramp. The supply current after RDY is the detector (about 3 uA), the timer mirror
(1.25 uA) and the rise comparator (1.25 uA). The minimum time starts once TIM_G has charged the
rise sample, about 50 ns after the bias current at tt. The minimum time has no bound of its
own: it must outlast the settling of GX after a repeated reset, where 0.52 us at ss_cold was too
short (section 5), and the follower's wake-up stretch of 2 us bounds it from above. Case 9 ramps the supply in 100 us, slower
than the hold sees, and case 10 raises it at 4 mV/us from 5 us, after RDY; the rise figures are
VDD at each RDY fall less VDD at the release before it.

A second run of case 10 alone (the same deck cut to that case) gave the rise threshold over more
crossings and under mismatch. It is 17.4 mV at ff, -40 C and 1.32 V, 20.9 mV at sf, -40 C,
21.8 mV at fs, -40 C, 29.9 mV at sf, 85 C, 31.0 mV at fs, 85 C and 36.5 mV at ss, 85 C and
1.08 V. Over 30 mismatch samples at tt (mos_tt_mismatch, seeds 1 to 30) it is 27.4 mV on
average with a sigma of 2.6 mV, 23.4 mV to 32.2 mV, and every sample ran.

4.2 Detector trips
------------------

The trips below come from case 7 of the testbench, a supply triangle from 0 V to 1.32 V and back to
0.3 V at 44 mV/us with EN tied to VDD, run alone at each crossing (the deck of section 4.3 cut to
case 7). The rising trip is the last rise of DET through half the supply before the first release,
and the falling trip the last fall after the peak, because the rise detector pulls DET low again on
the rest of the rise. The ramp rate adds about 2 mV to each trip against a sweep at half the rate.
The figures are from the schematic.

======= ============ ============ ============ ===========
Process Temperature  Rising trip  Falling trip Hysteresis
======= ============ ============ ============ ===========
tt      -40 C        0.853 V      0.787 V      66 mV
tt      27 C         0.738 V      0.666 V      72 mV
tt      85 C         0.612 V      0.528 V      84 mV
ss      -40 C        0.957 V      0.902 V      55 mV
ss      27 C         0.850 V      0.792 V      58 mV
ss      85 C         0.737 V      0.673 V      65 mV
ff      -40 C        0.756 V      0.671 V      85 mV
ff      27 C         0.634 V      0.541 V      93 mV
ff      85 C         0.488 V      0.331 V      157 mV
sf      -40 C        0.903 V      0.858 V      46 mV
sf      27 C         0.800 V      0.748 V      52 mV
sf      85 C         0.691 V      0.631 V      60 mV
fs      -40 C        0.818 V      0.725 V      93 mV
fs      27 C         0.692 V      0.590 V      102 mV
fs      85 C         0.542 V      below 0.3 V
======= ============ ============ ============ ===========

The rising trip plus the hysteresis stays below 1.08 V at every crossing, with the least margin
at ss and -40 C (1.012 V, so 68 mV). The smallest hysteresis is 46 mV (sf, -40 C). At fs and
85 C the falling trip lies below the bottom of the triangle. A load step of the follower changes
its supply current by about 100 uA at most, so the hysteresis holds against a supply source
resistance of up to several hundred ohms. The bench supply is ideal, and case 8 steps it by
30 mV down and back up after RDY without any change of DET, RSTF or RDY, since the supply
returns to the level of the sample.

4.3 Runs
--------

The testbench runs at tt with ``make blocks``, which writes build/blocks/wake_tb.log. Its five
corner lines (the three .lib lines, vdd and .temp) select the corner. The figures of section 4.1
were made by the loop below at tt, ss_cold and ff_hot, in a folder under build that holds the
kit's .spiceinit, with PDK=ihp-sg13g2. It sets res and cap wcs with 1.08 V at ss, bcs with 1.32 V
at ff, and typical values with 1.2 V otherwise. The trips of section 4.2 were made by the same
loop over all 15 crossings on the deck cut to case 7, and the further rise thresholds of section
4.1 on the deck cut to case 10.

.. code-block:: sh

   for proc in tt ss ff sf fs; do for temp in -40 27 85; do
     res=res_typ; cap=cap_typ; vdd=1.2
     [ $proc = ss ] && { res=res_wcs; cap=cap_wcs; vdd=1.08; }
     [ $proc = ff ] && { res=res_bcs; cap=cap_bcs; vdd=1.32; }
     sed -e "s/mos_tt/mos_$proc/" -e "s/res_typ/$res/" -e "s/cap_typ/$cap/" \
         -e "s/^.param vdd = 1.2/.param vdd = $vdd/" -e "s/^.temp 27/.temp $temp/" \
         ../../benches/blocks/wake_tb.sp > wake_${proc}_$temp.sp
     ngspice -b wake_${proc}_$temp.sp > wake_${proc}_$temp.log
   done; done

The whole follower was run with this block in ``signoff run signoff/keiva.toml``, with the drawn
cells extracted and the other blocks from their schematics. The figures of its benches ramp,
supply, startup, wakeup and function at tt, ss_cold and ff_hot are listed below.

============================================== ========= ========= ========= ============
Bench and figure                               tt        ss_cold   ff_hot    Limit
============================================== ========= ========= ========= ============
ramp (100 us, EN high), iq_ua                  196.1     175.9     218.4     200 at tt
same run, centre_ua                            5.23      4.17      6.73      2.5 to 10
same run, copy_err_pct                         0.33      0.43      0.37      2
same run, releases                             13        1         17
same run, release_short_mv                     7.0       0         23.8
startup, t_bias_us                             0.129     0.158     0.122     2
same run, centre_ramp_ua (10 us ramp)          4.74      4.16      5.43      2.5 to 10
same run, copy_err_ramp_pct                    0.23      0.33      0.23      2
wakeup, t_settle_us                            1.644     1.944     1.410     5
supply, iq_ua                                  194.6     175.4     214.2     200 at tt
same run, ipd_na                               6.73      3.32      89.1      100 at ff_hot
function at 85 C and 1.08 V, copy_err_pct      0.92      1.17      0.89      2
============================================== ========= ========= ========= ============

Each figure is from the run at the process of its column, in the run that gives the README's
results; the function row is run with ``--at vdd=1.08 --at temp=85``. After the 100 us
ramp the rise detector released the follower 13 times at tt and 17 times at ff_hot, and the last
release lay 7.0 mV and 23.8 mV below the final supply. At ss_cold it was released once, 2.14 us
after the end of the ramp, because the settled hold, whose threshold slope is lowest there,
covered the ramp. ``make ramps`` runs the ramp bench from 1 us to 1 ms (doc/sweeps/ramps.rst).

5. Design failures
==================

The failures met while the block was designed are listed below with their causes and fixes.

================================== ========================================= ==========================================
Failure                            Cause                                     Fix
================================== ========================================= ==========================================
On current of 106 uA and EN held   Internal nets named en and rdy were the   Internal nets renamed enable and ready.
by the block                       ports EN and RDY, because SPICE names
                                   ignore case. Two gates drove RDY.
RDY rose 1 ns before RSTS reached  RDY came from an internal node, while     RDY is an inverter on the RSTS pin.
half supply                        RSTS has the slower 1 pF driver.
Power-down current of 28.9 nA at   Off PMOS of l=0.13u and single off NMOS   Stacked NMOS and l=0.35u to 1u PMOS as
ff_hot                             in drivers and logic, and gate            set by the power-down state of each
                                   tunnelling of wide NMOS gates at VDD.     output, narrow NMOS on nets high in
                                                                             power-down, stacked timer switches.
Transient stopped on a too small   The regenerative edge of the Schmitt      Plain inverter with a threshold of
timestep at the timer edges        trigger that first ended each timer,      0.55 V at every corner, capacitors
                                   on internal nodes of about 1 fF.          re-centred. Testbench shunt and
                                                                             20 fF pin load on EN.
Follower returned to reset after   The detector compared an NMOS with a      Replica detector with its own rppd
wake-up at 85 C and 1.08 V         copy of the bias unit, so its trip        reference and a hysteresis of 44 mV or
                                   followed the starting bias and rose       more.
                                   with IB at 85 C.
Class-AB centre of 39.8 uA at      Before the bias ran the detector read     Supply-settled hold on the rise rate of
ss_cold after a supply ramp        high, so the power-on latch was never     VDD, power-on latch and long delay
                                   set and RSTF fell during the ramp.        removed.
Startup bench stopped at ss_cold   The RDY hold on the RSTS delay capacitor  Timer sinks stay on while EN is high,
on a too small timestep as RSTS    closed a regenerative loop while SDONE    no hold switched by RDY.
fell                               crossed its threshold slowly.
Detector trip 30 mV high at ss and The enable switch in the replica branch,  Two stacked switches of w=1u.
-40 C                              two stacked w=0.3u NMOS, had little
                                   overdrive at 0.95 V.
Hold ended before a 20 us ramp to  The threshold current follows the         Compare device four times the diode, a
1.32 V at ff and -40 C             reference, which rises with VDD, and the  margin of 1.8 on the 10 us ramp there.
                                   narrow copy carries 40 % above its ratio.
Testbench stopped on a too small   RAMP_Q rose over about 1 us, and its      Three inverters between RAMP_Q and the
timestep at sf, -40 C and 27 C,    single inverter passed a slow edge into   NAND gates, testbench on the solver
as the hold ended                  the stacked NAND gates.                   options of the whole-follower benches.
iq 372.8 uA at tt after a 100 us   The hold sees only ramps faster than its  Supply-rise detector: a rise since the
supply ramp with EN high           threshold slope, so the reset was         sample of the last reset pulls DET low
                                   released at the trip (0.76 V at tt).      and repeats the reset.
Testbench stopped in 2 to 7 of 30  A latch of logic gates after the rise     No latch: RISE_Q drives a PMOS onto
mismatch samples at the rise       comparator took its slow edge, and the    DET_X. trtol=1 in the testbench.
comparator edge                    testbench ran without trtol=1.
Follower ipd 109.1 nA at ff_hot    The compare NMOS (l=2u) had its drain at  RISE_Q held at VSS in power-down, no
with the first rise detector       VDD in power-down; long NMOS leak most    logic gates, MTS 1 um long.
                                   at ff and 85 C.
Rising trip 1.034 V at ss, -40 C   The sample switches hardly conduct below  MDB fed only after release or while the
with the rise comparator on DET    1.05 V there, so the comparator read a    timer capacitor is low, so the
                                   rise during every reset at low supply.    comparator is ignored while reset holds.
Follower copied +50 uA 11.2 %      A repeated reset lasted 0.52 us there,    Timer capacitor of 0.76 pF, so a
off after a 1 ms ramp at ss_cold   and GX, kicked through the batteries by   repeated reset lasts as long as a first
                                   the reset of GN and GP, had not settled.  wake-up.
Repeated reset 0.67 us at tt with  The 0.5 um precharge PMOS left the timer  Precharge PMOS MTP of 2 um.
the 0.76 pF timer                  capacitor short of VDD as DET rose again.
================================== ========================================= ==========================================

6. Limits
=========

The hold covers a supply ramp of 0 V to VDD in 10 us at every corner. Its threshold slope rises
with VDD and is highest at ff and -40 C (about 0.07 V/us at 1.32 V). A slower ramp is released at
the detector trip, and the rise detector then repeats the reset until the supply has settled, so
the last release lies up to one rise threshold below the final supply. At tt that residue costs
about 0.13 uA of supply current per mV: a 1 ms ramp that ended 12.3 mV above its last release left
196.5 uA, against 194.9 uA after a 1 us ramp (doc/sweeps/ramps.rst). At ss and 85 C the hold ends
up to 4 us after the end of the ramp.

The rise detector acts on rises only. A supply that falls after release leaves the stored charge
as it is, and a later rise is measured from the sample, not from the lowest supply. The sample
sits on 0.25 pF behind off switches, and its drift over an active window of milliseconds was not
simulated.

The detector trip falls to about 0.5 V at ff and 85 C, because both gate voltages of the replica
fall with temperature. The follower needs less headroom there as well, but the trip is not a
guarantee of every row below 1.08 V. The hysteresis feedback of the detector is the one
regenerative loop of the block, and it flips only while the supply crosses the trip.

The whole testbench was run at tt, ss_cold and ff_hot. An earlier revision stopped on a too small
timestep at ff and -40 C, in case 2 as the minimum timer ended, and the present block was not run
whole at that crossing (case 7 alone ran there). The timer edge still passes a slow capacitor ramp
through a single inverter.

The timers still take their current from VBP, so the minimum time and the RSTS delay follow the
bias current. Mismatch was simulated for the rise threshold only (section 4.1).
