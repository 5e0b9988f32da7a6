=========================================
keiva_selftest against the whole follower
=========================================

1. Design
=========

The testbench benches/selftest.sp runs the self-test sequencer (rtl/keiva_selftest.sv) in
Icarus Verilog through the d_cosim model of ngspice, against the whole follower at transistor
level. The follower is simulated through benches/harness.inc and benches/load.inc, as in every
other bench, with the mirror core extracted from the layout (keiva_ncore and keiva_pcore from
``make layout``) and every other block from its schematic. The sequencer is compiled by
``make cosim`` into build/cosim/keiva_selftest.vvp, which the deck reaches through $ROOT.

The clock, the reset and START are bench sources with 2 ns edges, read by adc_bridge models
whose two thresholds are both at VDD/2. The sequencer's TEN and TSGN drive the follower's pins
through the 1 kOhm resistors of the harness from dac_bridge models with 2 ns edges. These bridges
stand for the tester and sit outside the follower. RDY is read by the same adc_bridge as the
clock. The adc_bridge models and the d_cosim output have a delay of 1 ns. No sensor current is
applied.

The stimulus is listed below in bench time, which starts 2 us after the supply ramp begins.

=============  ==========================================================================
Signal         Stimulus
=============  ==========================================================================
CLK            10 MHz, first rising edge at 0.05 us
RST_N          low until 0.1 us
EN             rises at 0.2 us
START          rises at 0.5 us, and the sequencer then waits for RDY
TEN, TSGN      from the sequencer: off, +50 uA, off, -50 uA, +50 uA, -50 uA, off
=============  ==========================================================================

2. Measurement
==============

At each STROBE the copy error is the mean of I(OUT) - (I(sensor pin) + I(injector)) over the
pulse, less 10 ns at each end. The injector current is the current that the injector drives
into IN, read in its series switches MP3 and MP13. This is the reference of the function bench,
where the copy is compared with everything that enters IN, so the injector's own error (46.7 uA
to 52.6 uA over the corners) is not counted against the follower. The limit is 1 uA, which is
2 % of 50 uA.

The post step (``python3 -m keiva.post selftest``) prints the figures below, and fails with no
figure when the record is missing or cannot be read, or when it does not hold exactly seven
strobes.

==============  ===========================================================================
Figure          Meaning
==============  ===========================================================================
steps_out       steps whose copy error at STROBE exceeds 1 uA, row selftest_copy (max 0)
copy_err_pct    largest copy error at STROBE, in % of 50 uA
strobes         STROBE pulses in the record, 7 for a run that reaches DONE
copy_settle_us  largest time from the clock that moves TEN and TSGN until the copy error
                stays within 1 uA, over steps 1 to 6
pattern_errors  steps whose injector current at STROBE lies more than 25 uA from the
                pattern's 0 uA or ±50 uA
==============  ===========================================================================

3. Results
==========

The figures below were made with ``signoff sim signoff/keiva.toml selftest --corner CORNER``,
one corner at a time, on the extracted mirror core and the schematic of every other block.

=============================  =========  =========  =========
Figure                         tt         ss_cold    ff_hot
=============================  =========  =========  =========
steps_out                      0          0          0
copy_err_pct                   0.380      0.986      0.309
worst step                     4 (+50)    4 (+50)    3 (-50)
strobes                        7          7          7
copy_settle_us                 0.289      0.269      0.301
pattern_errors                 0          0          0
injector, source               49.57 uA   46.74 uA   52.58 uA
injector, sink                 -49.79 uA  -47.28 uA  -52.62 uA
RDY rises                      1.18 us    1.35 us    1.07 us
DONE rises                     36.46 us   36.56 us   36.36 us
run time                       88 s       96 s       86 s
=============================  =========  =========  =========

The sensor pin carries -0.07 uA at every step, the current of the sensor's 10 MOhm at V(IN).
The dwell of 50 clocks holds each step for 4.9 us from the clock that moves TEN and TSGN to the
rising edge of STROBE, which is 16 times the longest settling time above. At ss_cold the copy
error is -0.39 uA to -0.49 uA at every step and -0.42 uA with the injector off, so most of it
is the follower's offset at zero input.

4. Notes on the testbench
=========================

The d_cosim model advances Icarus in whole units of the RTL's timescale. The RTL gives none, and
the Icarus default is 1 s, so ``make cosim`` compiles a ```timescale 1ns/1ps`` line ahead of
the RTL. The RTL is not changed.

An adc_bridge gives an unknown value between in_low and in_high. A clock edge through such a
band reaches the RTL as 0 to X to 1, which counts as two rising edges, so both thresholds are
set to VDD/2.

Node names in ngspice ignore case, so the logic nets of the bench carry a d_ prefix. Without
it the logic net rdy joined the follower's pin RDY, and RDY never rose.
