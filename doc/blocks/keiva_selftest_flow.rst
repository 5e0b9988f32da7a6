=======================================================
Self-test sequencer layout flow (keiva_selftest)
=======================================================

1. Design
=========

keiva_selftest (rtl/keiva_selftest.sv) steps the test injector through its
pattern on the 10 MHz tester clock. It holds 20 registers, a two-stage
synchroniser for RDY among them, and every output is registered. The block
is taken from RTL to GDS by the stock OpenROAD flow (ORFS) of the IHP
SG13G2 platform, with the settings in flow/config.mk and the constraints in
flow/keiva_selftest.sdc. flow/run.sh runs the flow, the kit's KLayout DRC
and the timing, and prints the figures of the flow bench.

.. image:: keiva_selftest_layout.png
   :width: 60 %

The view is made by ``$PYTHON_EXE flow/plot_layout.py`` from the GDS of
``make flow`` and shows Activ, GatPoly, Metal1 to Metal5 and the TopMetal
ring and stripes.

2. Ports
========

The ports of the block are listed in the following table.

======  =========  =========================================================
Port    Direction  Function
======  =========  =========================================================
CLK     input      tester clock, 10 MHz
RST_N   input      reset, active low, asserted asynchronously
START   input      rising edge starts a pattern
RDY     input      follower ready, asynchronous to CLK, synchronised inside
TEN     output     injector enable
TSGN    output     injector sign, high sources into IN
STROBE  output     high for one clock at the end of each step
BUSY    output     high from START until the last step ends
DONE    output     high after the last step until the next START
======  =========  =========================================================

3. Constraints
==============

The SDC describes the tester with the values in the following table. All
input and output delays are taken from the rising edge of CLK.

=============================  ===================  ========================
Item                           Value                Applies to
=============================  ===================  ========================
clock period                   100 ns               CLK
clock uncertainty, setup       0.5 ns               CLK
clock uncertainty, hold        0.1 ns               CLK
input delay, max and min       30 ns and 10 ns      START, RST_N
input transition               1 ns                 every input
false path                     from the port        RDY
output delay, max and min      30 ns and 0 ns       every output
output load                    50 fF                every output
=============================  ===================  ========================

The tester releases RST_N with its other inputs, so the release is timed
against the recovery and removal arcs of the registers. Assertion needs no
clock. RDY has no phase relation to CLK and drives only the first stage of
the synchroniser, so its path is not timed. OpenSTA therefore lists RDY as
an input without input delay and the D pin of that first stage as an
unconstrained endpoint. These are the only two warnings of check_setup.

4. Flow settings
================

The flow is run with the settings in the following table. Every other
value is the platform's.

=======================  ============================  =======================================
Setting                  Value                         Reason
=======================  ============================  =======================================
SYNTH_HDL_FRONTEND       slang                         reads the SystemVerilog directly
CORNERS                  slow fast                     repair at both Liberty corners
HOLD_SLACK_MARGIN        0.2 ns                        covers the 5 % derate of the sign-off
SETUP_SLACK_MARGIN       0.1 ns
CORE_UTILIZATION         30 %
PLACE_DENSITY            0.60
MAKE_TRACKS              0.48 um in x, 0.42 um in y    Metal1 to Metal5 on the cells' grid
FASTROUTE_TCL            layer adjustment 0.3
CTS_CLUSTER_SIZE         8                             Liberty's fanout limit of 8
CTS_BUF_DISTANCE         100 um
FILL_CELLS               sg13g2_fill_1 sg13g2_fill_2   decap cells break M1.b
USE_FILL                 0                             no metal fill
OR_SEED                  1                             detailed router
NUM_CORES                2
=======================  ============================  =======================================

The slow corner is sg13g2_stdcell_slow_1p08V_125C and the fast corner is
sg13g2_stdcell_fast_1p32V_m40C. Synthesis maps to the typical library.

After the flow, the kit's deck (libs.tech/klayout/tech/drc/run_drc.py) is
run on 6_final.gds with the main and the extra rules and the antenna rules
on one thread. Density is left out, because the block has no metal fill.
Timing is then judged by OpenROAD on 6_final.odb with the flow's own
extraction (6_final.spef), one Liberty corner loaded at a time, propagated
clocks and a derate of 0.95 early and 1.05 late on cells and wires.

5. Results
==========

The figures in the following table were printed by
``signoff sim signoff/keiva.toml flow --corner tt`` and again, equal, by
``make flow``. keiva/flowreport.py sums the violations and takes the worst
slack over both corners.

=======================================  ==========  =========  ==========================
Figure                                   Value       Limit      Worst path
=======================================  ==========  =========  ==========================
violations (detailed route and KLayout)  0           max 0
setup_slack_ns                           67.8098     min 0      slow, START to step[2]
hold_slack_ns                            0.1858      min 0      fast, count[3] to count[3]
=======================================  ==========  =========  ==========================

The routed block contains 137 cells on a die of 110.12 um by 110.12 um:
20 registers, 74 logic cells, 5 clock buffers and 38 buffers added by the
flow (27 hold delays, 8 port buffers and 3 for fanout). The whole run took 1 min 31 s on two
threads, of which the flow took about 50 s and the KLayout DRC 38 s.

6. Not checked
==============

The flow's own ``make lvs`` fails as installed and is not run, so this
bench does not compare the layout with the netlist, and no gate-level
simulation of 6_final.v is run. The timing uses one extraction corner for
both Liberty corners. IR drop, metal density and power are not judged.
