======================================
Self-test sequencer (keiva_selftest)
======================================

1. Design
=========

keiva_selftest steps the test current injector through a fixed pattern while a production tester
samples I(OUT). It is a synthesisable SystemVerilog state machine (rtl/keiva_selftest.sv) with four
states: idle, waiting for RDY, running and finished. In the running state a dwell counter holds each
step for DWELL clocks and a step counter walks through the seven steps of the pattern.

RDY comes from the analog core and is asynchronous to CLK, so it passes two synchroniser flops
before the state machine uses it. START is sampled on CLK and compared with its value one clock
earlier. The edge detector is reset to 1, so a START held high across a reset starts no pattern,
and START must be seen low for one clock after RST_N rises before its rising edge counts. Every
output is registered, so no decode glitch reaches the injector.

2. Pins
=======

The pins of the module are listed below.

====== ===== ===================================================================================
Pin    Dir   Function
====== ===== ===================================================================================
CLK    in    tester clock, 10 MHz
RST_N  in    asynchronous reset, active low, clears every output at once
START  in    starts the pattern on a rising edge, synchronous to CLK
RDY    in    the follower's RDY, asynchronous, the pattern waits for it
TEN    out   injector enable
TSGN   out   injector sign, high sources into IN, low sinks from IN
STROBE out   high for one clock at the end of each step's dwell, when I(OUT) is sampled
BUSY   out   high from START until the last STROBE
DONE   out   high from the clock after the last STROBE until the next START or reset
====== ===== ===================================================================================

3. Operation
============

3.1 Pattern
-----------

The pattern holds the seven steps below. The nominal I(OUT) is the injected current copied by
the follower. The injector is 10 IB and follows the bias over the corners, so the tester takes
each injector step against the off steps and requires it to lie within 40 uA to 60 uA of the
sign in the table, the injector rows of the datasheet. Each off step must lie within the
function limit of 2 % of 50 uA (1 uA).

==== ===== ====== =================== ==============
Step TEN   TSGN   Injector            Nominal I(OUT)
==== ===== ====== =================== ==============
0    0     0      off                 0 uA
1    1     1      sources into IN     +50 uA
2    0     0      off                 0 uA
3    1     0      sinks from IN       -50 uA
4    1     1      sources into IN     +50 uA
5    1     0      sinks from IN       -50 uA
6    0     0      off                 0 uA
==== ===== ====== =================== ==============

3.2 Dwell and timing
--------------------

Each step is held for DWELL = 50 clocks (5 us at 10 MHz), which is the wake-up limit and longer
than the follower's settling after an injector step at every corner. STROBE is high during the
last clock of each step, so the follower has settled for 49 clocks (4.9 us) when I(OUT) is sampled.
TEN and TSGN change at the rising edge of CLK on which STROBE falls.

The latencies below count rising edges of CLK and are checked by the testbench of section 4.1.

================================================ ==================================================
Event                                            Response
================================================ ==================================================
START rises                                      the next edge samples it, BUSY rises one edge later
RDY rises while the sequencer waits              the pattern starts at the third edge
RDY already high when START is sampled           the pattern starts at the next edge
pattern starts                                   first STROBE after 50 clocks, then one every 50
last STROBE                                      BUSY falls and DONE rises at the next edge
START sampled high while DONE is high            DONE falls at that edge and the pattern reruns
RST_N falls                                      every output low at once, no clock needed
================================================ ==================================================

A pattern therefore lasts 350 clocks (35 us) from its start. Its first STROBE rises at the 53rd
edge after RDY rises, or at the 52nd edge after START rises when RDY is already high. RDY is only
waited for at the start. A fall of RDY during the pattern is not watched, so the pattern runs on
if the follower is powered down, and RST_N ends it.

4. Verification
===============

4.1 Testbench
-------------

benches/logic/seqtb.sv is self-checking. It contains a behavioural model of the follower and
injector, updated every 10 ns between the clock edges. RDY rises a set time after the follower's
enable. Before RDY the model's I(OUT) sits at 20 uA, which is no copy of the input. After RDY it
settles to 0.996 of the injected current plus 0.08 uA with a time constant of 0.5 us, so a STROBE
taken within about 2.3 us of a 100 uA step would miss the limit. The bench checks its own model
too, since I(OUT) must still be more than 1 uA from its final value one clock after every step.

The scenarios are run in the order of the table below, with the follower's enable dropped
between them.

=========================== ========================================================================
Scenario                    Stimulus
=========================== ========================================================================
RDY before START            RDY 1.2 us after enable, START 3 us after enable
second START after DONE     a new START once the first pattern has finished
RDY 2.3 us after START      RDY 2.347 us after enable, START at once
RDY on a rising clock edge  RDY 4.95 us after enable, on a rising edge of CLK
RDY late                    RDY 41.73 us after enable, longer than a whole pattern
reset in step 1             RST_N asserted a quarter clock after a falling edge in step 1
reset in step 4, START high the same in step 4, with START held high across the reset
pattern after reset         a fresh START after each reset
=========================== ========================================================================

Every clock is sampled at the falling edge of CLK and the following checks are made:

* the seven steps come in the order of section 3.1, and I(OUT) at each STROBE lies within 1 uA of
  the pattern's current;
* exactly seven STROBEs per pattern, each one clock wide, 50 clocks apart, with TEN and TSGN held
  for exactly 50 clocks up to each STROBE (at least 50 for step 0);
* the first STROBE rises at the 52nd edge after START or the 53rd after RDY, whichever is later
  (within one edge when RDY rises on a clock edge);
* BUSY is high from the second edge after START through the last STROBE, DONE is low during the
  pattern and high from the clock after the last STROBE, and no STROBE follows DONE;
* TEN and STROBE stay low while RDY is low, and no output is ever unknown after the first reset;
* RST_N asserted mid-pattern clears TEN, TSGN, STROBE, BUSY and DONE within 1 ns, and no pattern
  starts after the release until START rises again.

Each failed check adds one to the figure failures. A wait that exceeds its clock budget is a
failure, and the whole bench stops as a failure after 20000 clocks, so a hang cannot pass.

4.2 Reset test
--------------

benches/logic/reset_tb.sv counts the outputs that are X or Z after reset. It starts with CLK,
RST_N, START and RDY unknown, asserts RST_N with no clock, runs eight clocks in reset with START
and RDY still unknown, and releases RST_N with START low and RDY unknown for eight more clocks.
Each output found unknown at any of these samples counts once in the figure unknown_outputs.

4.3 Results
-----------

Both benches are compiled with ``iverilog -g2012`` and run with ``vvp`` by ``python3 -m
keiva.seqtb`` (``make logic``), which prints the two figures and exits non-zero when a compile or
a simulation fails or a figure is missing. signoff runs the same command as the bench seqtb. The
table below gives the figures of ``signoff sim signoff/keiva.toml seqtb --corner tt`` on the
current RTL. No analog corner applies to these benches.

=============== ============ ========= ========================================================
Figure          Row          Limit     Result
=============== ============ ========= ========================================================
failures        logic_bench  at most 0 0 (15838 checks)
unknown_outputs logic_reset  at most 0 0
=============== ============ ========= ========================================================

The planted fault tests/faults/selftest_sign_order.patch swaps steps 3 and 4. With it applied,
``signoff run signoff/keiva.toml --only faults`` reported the fault caught by logic_bench with
failures = 38. Each of the seven complete patterns fails five checks (the codes and currents
of steps 3 and 4, and step 5 held for 100 clocks), and the pattern cut by the second reset fails
three.

5. Design failures
==================

The first version of the RTL fails the testbench with failures = 545 (``python3 -m keiva.seqtb
--rtl FILE`` on that version). Both causes are listed below with their fixes, after which the
figure is 0.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - BUSY was low and DONE high during the seventh STROBE, so a tester that samples only while
       BUSY is high loses the last step.
     - BUSY and DONE were decoded from the last dwell end, one clock ahead of STROBE.
     - BUSY is high in the waiting and running states, and DONE in the finished state.
   * - A START held high across a mid-pattern reset restarted the pattern at the release.
     - The START edge detector was reset to 0, so a high START looked like a rising edge.
     - The edge detector is reset to 1.

6. Open points
==============

* The OpenROAD flow of the sequencer (rows logic_violations, logic_setup_slack and
  logic_hold_slack) is not built yet.
* The sequencer has not yet been run through d_cosim against the transistor follower.
* A START that rises in the first clock after RST_N rises is ignored (section 1).
* Icarus 13 returns 1 for $isunknown of a concatenation of known nets, so both benches test a
  variable assigned from the concatenation instead.
