==========
keiva_wake
==========

1. Design
=========

keiva_wake buffers the enable of the follower and sequences the reset of its floating gates after
each wake-up. It contains a supply detector with its own reference, a supply-settled hold, a
minimum-time timer on a cap_cmim, and the drivers of the reset phases RSTF and RSTS. Every gate is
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
the ramp ends the hold ends within 0.3 us to 3.9 us. Once RDY has risen the hold is
ignored, so a later supply step cannot return the follower to reset. The hold therefore acts as
the power-on delay, and it never runs after an EN edge on a settled supply.

The minimum timer takes its current from a copy of the bias unit on VBP, mirrored into an NMOS
diode of eight 1 um fingers (0.63 uA each). Its cap_cmim (15.9 um square) is precharged to VDD and
discharged by one finger once EN, DET and the hold allow. An inverter with a threshold near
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

After EN rises with the supply already good, ENI rises and the minimum timer starts at once. RSTF
stays high until the timer has run and IBOK and DET are high. RSTS falls about 100 ns after RSTF
and RDY follows within 3 ns. The timers take their current from VBP, so a real bias starts them
only once it runs and the minimum time then counts from the bias start.

When EN falls at any point of the sequence, ENI falls, RSTF and RSTS rise and RDY falls within
5 ns, and the timers are precharged. A later rise of EN starts a fresh sequence.

When the supply ramps with EN tied to VDD, DET rises at the trip and the hold keeps the timer
precharged until the ramp has ended. The minimum timer then runs, so RSTF falls 0.65 us to 4.2 us
after the end of a ramp of 0 V to the supply in 10 us (14 crossings of section 4.2). A supply that falls below the falling trip
returns the block to reset, and the next release again waits for a settled supply.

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
EN to RSTF fall, IBOK 0.5 us after EN           0.502 us   0.504 us   0.502 us
EN to RSTF fall, IBOK 50 ns after EN (timer)    0.389 us   0.425 us   0.376 us   0.3 us to 0.6 us
EN to RSTF fall, IBOK 2 us after EN             2.002 us   2.004 us   2.002 us
RSTF fall to RSTS fall                          103 ns     116 ns     99 ns      80 ns to 150 ns
RSTS fall to RDY rise                           1.9 ns     2.6 ns     1.6 ns     after RSTS
EN fall to ENI fall                             2.7 ns     4.0 ns     2.0 ns
EN fall to RSTF rise                            1.9 ns     2.9 ns     1.3 ns
EN fall to RSTS rise                            2.2 ns     3.3 ns     1.5 ns
EN fall to RDY fall                             2.7 ns     4.5 ns     1.7 ns
Re-enable after a mid-sequence EN low to RSTF   0.502 us   0.504 us   0.502 us
Slowest edge of ENI and ENIB                    4.2 ns     4.7 ns     3.8 ns     under 5 ns
Slowest edge of RSTF, RSTFB, RSTS and RSTSB     4.0 ns     4.4 ns     3.6 ns     under 5 ns
Hold end after a ramp to the corner supply      1.25 us    3.25 us    0.46 us
RSTF fall after the end of that ramp            1.57 us    3.74 us    0.77 us    after the ramp
Hold end after a ramp to 1.32 V                 1.13 us    2.40 us    0.46 us
RSTF fall after the end of the 1.32 V ramp      1.46 us    2.80 us    0.77 us    after the ramp
DET after 30 mV supply steps, lowest            1.170 V    1.050 V    1.290 V    high
RSTF after 30 mV supply steps, highest          53 uV      61 uV      60 uV      low
Supply current after RDY                        8.19 uA    6.72 uA    10.00 uA
Supply current in power-down                    1.12 nA    0.36 nA    19.37 nA   20 nA at ff_hot
============================================== ========== ========== ========== ===============

In the interrupted case RSTF stayed at VDD throughout the low phase of EN. The power-down figure
includes the 1 TOhm node shunts of the testbench and the tail of the settling that follows the
supply ramp. The supply current after RDY is the detector (about 3 uA) and the timer mirror
(5 uA from the stand-in).

4.2 Detector trips
------------------

The trips below come from case 7 of the testbench, a supply triangle from 0 V to 1.32 V and back
to 0.3 V at 44 mV/us with EN tied to VDD. The rising trip is the last rise of DET through half
the supply before the peak, and the falling trip the first fall after it. The ramp rate adds
about 2 mV to each trip against a sweep at half the rate. The figures are from the schematic.

======= ============ ============ ============ ===========
Process Temperature  Rising trip  Falling trip Hysteresis
======= ============ ============ ============ ===========
tt      -40 C        0.852 V      0.787 V      65 mV
tt      27 C         0.737 V      0.667 V      70 mV
tt      85 C         0.610 V      0.528 V      82 mV
ss      -40 C        0.955 V      0.902 V      54 mV
ss      27 C         0.849 V      0.792 V      57 mV
ss      85 C         0.736 V      0.673 V      63 mV
ff      -40 C        stopped      stopped
ff      27 C         0.632 V      0.541 V      91 mV
ff      85 C         0.487 V      0.328 V      159 mV
sf      -40 C        0.902 V      0.858 V      44 mV
sf      27 C         0.798 V      0.749 V      50 mV
sf      85 C         0.688 V      0.631 V      57 mV
fs      -40 C        0.817 V      0.725 V      92 mV
fs      27 C         0.691 V      0.591 V      101 mV
fs      85 C         0.540 V      below 0.3 V
======= ============ ============ ============ ===========

The rising trip plus the hysteresis stays below 1.08 V at every crossing that ran, with the least
margin at ss and -40 C (1.009 V, so 71 mV). The smallest hysteresis is 44 mV (sf, -40 C). At fs
and 85 C the falling trip lies below the bottom of the triangle. The run at ff and -40 C stopped
on a too small timestep at 1.35 us, in case 2 as the minimum timer ended, before the triangle. The
previous revision of the block, with the same detector devices but a single inverter after the
hold compare and the testbench without cshunt and vntol, gave 0.756 V rising and 0.672 V falling
there. A load step of the follower changes its supply
current by about 100 uA at most, so the hysteresis holds against a supply source resistance of
up to several hundred ohms. The bench supply is ideal, and case 8 steps it by 30 mV down and up
after RDY without any change of DET, RSTF or RDY.

4.3 Runs
--------

The testbench runs at tt with ``make blocks``, which writes build/blocks/wake_tb.log. Its five
corner lines (the three .lib lines, vdd and .temp) select the corner. The figures of sections 4.1
and 4.2 were made by the loop below in a folder under build that holds the kit's .spiceinit, with
PDK=ihp-sg13g2. It sets res and cap wcs with 1.08 V at ss, bcs with 1.32 V at ff, and typical
values with 1.2 V otherwise.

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

The whole follower was run with this block by signoff on the schematic, one bench at a time. The
figures are listed below.

========================================================== ========= ========= ========= ========
Command                                                    tt        ss_cold   ff_hot    Limit
========================================================== ========= ========= ========= ========
``signoff sim signoff/keiva.toml startup``, t_bias_us      0.482     0.568     0.437     2
same run, centre_ramp_ua                                   5.05      3.15      8.31      2.5-10
same run, copy_err_ramp_pct                                0.41      0.18      1.29      2
``signoff sim signoff/keiva.toml wakeup``, t_settle_us     1.663     2.015     1.379     5
``signoff sim signoff/keiva.toml supply``, ipd_na          3.6                 82.0      100
same run, iq_ua                                            124.9               180.3     200
``signoff sim signoff/keiva.toml function`` at 1.08 V and  5.07      4.28      6.42      2
85 C (``--at vdd=1.08 --at temp=85``), copy_err_pct
========================================================== ========= ========= ========= ========

Each command takes ``--corner`` with the corner of its column. At 1.08 V and 85 C the follower
now wakes at every corner and its test injector steps by 49 uA to 65 uA. The copy misses its limit
at -50 uA, where GX falls to 0.23 V (tt) and the cascode of the GX sink is left with 35 mV, which
lies outside this block. The wake-up at ss_cold is set by IBOK, which rises 1.34 us after EN, and
by the RSTS delay of 158 ns that the real bias current of 3.4 uA gives.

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
================================== ========================================= ==========================================

6. Limits
=========

The hold covers a supply ramp of 0 V to VDD in 10 us at every corner. Its threshold slope rises
with VDD and is highest at ff and -40 C (about 0.07 V/us at 1.32 V), so a slower ramp there can
end the hold before the supply has settled, and the detector trip alone then sets the release. At
ss and 85 C the hold ends up to 4 us after the end of the ramp.

The detector trip falls to about 0.5 V at ff and 85 C, because both gate voltages of the replica
fall with temperature. The follower needs less headroom there as well, but the trip is not a
guarantee of every row below 1.08 V. The hysteresis feedback of the detector is the one
regenerative loop of the block, and it flips only while the supply crosses the trip.

The testbench run at ff and -40 C stops on a too small timestep at 1.35 us, in case 2 as the
minimum timer ends (trouble reported at the EN pin of that case). The timer edges still pass a
slow capacitor ramp through a single inverter, which the other 14 crossings and every
whole-follower run survived.

The timers still take their current from VBP, so the minimum time and the RSTS delay follow the
bias current (the RSTS delay is 158 ns at ss_cold with the present bias). Mismatch was not
simulated.
