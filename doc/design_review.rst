.. ---------------------------------------------------------------------------
.. design_review.rst -- review findings and the runs that cover them
.. ---------------------------------------------------------------------------

KEIVA design review
===================

1. Findings on the plan
-----------------------

The plan was reviewed by reading and hand calculation before any circuit was
drawn. The table below keeps each finding with its failing case, the row that
the case breaks, the fix and the bench or run that now covers it. A finding
marked open has no covering run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Zero input, reset ending 1 us after EN: Cbat stores an unsettled GN and
       the class-AB centre drops to 0.1-1.3 uA per side.
     - thd_50u, function
     - Both battery plates of each mirror gate sit on a quiescent replica
       (GN on VNQ, GP on VPQ) while GX is held at its reset level.
     - supply bench prints I(MP1) and I(MN1) at zero input at every corner
       (row class_ab_centre); function and thd.
   * - DR2
     - Sensor current present in power-down and at wake-up: stuck output,
       or IN driven above the device limit.
     - function_all, wakeup
     - IN is clamped to VSS while EN is low and held near its operating
       level from the EN edge until RSTS falls. The stored state comes from
       replicas, not from the input.
     - function wakes with -50 uA present; wakeup runs with 10 uA present;
       inhold runs with -50, 0 and +50 uA present.
   * - DR3
     - Compensation capacitor on GN of 21-32 pF costs 5-13 dB of THD.
     - thd_50u, stability
     - No capacitor on the mirror gates. MP7 at 12 IB in weak inversion. The
       input loop is compensated on GX (3.75 pF), whose current the output
       also misses; the thd bench measures what that costs.
     - stability and thd.
   * - DR4
     - GN too low for its sink at -50 uA at ff_hot.
     - vin_excursion, gain_err, function, thd
     - Superseded by R1 below: GN no longer carries a sink.
     - input, gain and function at every corner.
   * - DR5
     - Power-down leakage through long-channel NMOS at ff_hot.
     - ipd
     - Every VDD-to-VSS path in power-down holds an off PMOS or an off NMOS of
       0.13 um; nodes are pulled up only through PMOS.
     - supply at ff_hot (row ipd).
   * - DR6
     - An .ac operating point loses every floating charge and measures
       another circuit.
     - stability
     - The stability bench runs the wake-up transient, then solves a
       small-signal copy of the core whose floating nodes are held to the
       stored charge (see R4).
     - stability; its row stability_pins compares the copy's operating point
       with the transient.
   * - DR7
     - EN tied high during a 10 us supply ramp releases the gates at 0.8 V.
     - iq after a ramp, wakeup_stretch
     - RSTF ends on IBOK, the supply detector, a 0.4 us minimum and the
       supply-settled hold of E3.
     - startup (EN edge and supply ramp), rows ramp_centre and ramp_copy.
   * - DR8
     - MPR re-centres in milliseconds at ff_hot and the output walks off.
     - function (long windows)
     - MPR is two back-to-back pairs in series.
     - window bench at ff_hot (row window_copy). Still open: the drift at
       ff_hot comes mostly from gate tunnelling of MP1/MP2, not from MPR
       (doc/design_notes.rst, listed in signoff/pending).
   * - DR9
     - The reset cancels C1/C2 errors and release-order slips, so those
       planted faults would pass.
     - faults
     - Faults chosen to survive the reset.
     - The [[fault]] entries of signoff/keiva.toml.
   * - DR10
     - An electrode of 1.6 nF puts the input-loop pole near 38 kHz.
     - limit of use
     - Benches use 10 pF; the datasheet states the range.
     - make sensorcap (doc/sweeps/sensorcap.rst): stability, thd and the
       ±50 uA step at tt and ss_cold from 2 pF to 1 nF; rows
       stability_csen_2p and stability_csen_100p.

2. Cases of the second review
-----------------------------

A second reading of the plan gave six more cases. The table keeps the ones
that held, with their status.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - GN cannot fall far enough for -50 uA at ff_hot. With W*L near 800 um2
       the NMOS VGS at 5 uA measured 0.01-0.06 V at ff_hot, so no sink on GN
       works.
     - function, gain, thd
     - MP7 drains into its own node GX with a cascoded sink. GX drives both
       mirror gates through battery capacitors (N battery to GN, Cbat to GP),
       each reset to its quiescent replica. GN may then fall to VSS.
     - function, input and gain at every corner.
   * - R2
     - The active window ignores leakage of the fully floating gates.
     - function (long windows)
     - The regulator gates hold within 7 mV over 1 ms at ff_hot. The mirror
       gates do not (see DR8).
     - window bench at ff_hot (row window_copy), listed in signoff/pending.
   * - R3
     - Power-up with EN high stores the wrong class-AB centre.
     - iq, function
     - A supply-settled hold in keiva_wake (see E3 and P2) in place of the
       power-on delay.
     - startup at every corner, rows ramp_centre and ramp_copy.
   * - R4
     - 1 TOhm pins cannot hold the operating point, so stability is measured
       in the wrong state.
     - stability
     - Pins of 1 GH on a powered copy of the core, fed from sources that
       follow each node's driving plate with the node's own capacitive
       ratio (see P4). The bench prints the largest difference to the
       transient.
     - stability, row stability_pins.
   * - R5
     - No bench switches the transistor-level injector on.
     - function
     - The function bench raises TEN with both TSGN values at every corner.
     - rows inject_plus and inject_minus, met at every corner since IB was
       brought within 4.7 uA to 5.2 uA (see E4).
   * - R6
     - The THD row could be met on schematics.
     - thd_50u
     - The THD row stays pending until the core is drawn and extracted.
     - keiva_ncore and keiva_pcore are drawn; every bench of the follower
       simulates their extracted netlists (row thd_50u).

3. Review run of the first transistor cut
-----------------------------------------

The first transistor cut was run at the conditions of each case below. The
table keeps each finding with its fix and the run that now covers it.
Figures are from the schematic with the drawn core extracted unless said
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - 10 uA in, EN raised at 85 C and 1.08 V: RSTF falls and rises again,
       so the output stays near zero (tt, ff); at ss RSTF never falls.
     - every row inside the range
     - The supply detector is a replica of the tightest headroom stack (MP1
       over MN1 at full-scale density) with its own rppd reference, so it no
       longer follows the starting bias. Its rising trip lies between 0.49 V
       and 0.955 V with at least 44 mV of hysteresis over tt, ss, ff, sf and
       fs at -40 C, 27 C and 85 C. The follower now wakes at 85 C and
       1.08 V. The copy there is 1.77 % (tt), 2.55 % (ss) and 1.82 % (ff) of
       50 uA, because the stack of the input loop needs about 1.12 V at
       85 C; three attempts are listed in signoff/pending.
     - wake_tb over the crossings (doc/blocks/keiva_wake.rst); row
       function_hot_low at tt, ss_cold and ff_hot; make crossings.
   * - E2
     - ngspice stops with 'timestep too small' in the startup bench at
       ss_cold and in two other decks.
     - startup, every row
     - reltol=1e-4 for every bench, and the regenerative keeper of the bias
       comparator removed (its start-up now fades under negative feedback).
       The shunts stay and trtol=1 is added: without the shunts the supply
       bench stopped at ss_cold, and with the default trtol two of 30 gain
       samples stopped as IBOK rose. A 10 Ohm resistor in series with the
       input ammeter of every bench breaks the loop of the sensor capacitor,
       the ammeter and the capacitance of IN, where the compliance bench
       stopped at ss_cold.
     - every bench at every corner in signoff run; make crossings.
   * - E3
     - I(MP1) of 39.8 uA after a supply ramp at ss_cold.
     - ramp_centre
     - A supply-settled hold compares the current of 1 pF from VDD with a
       fraction of the detector reference and holds the minimum timer while
       the supply rises. The power-on latch and delay are removed. I(MP1)
       after the ramp is 5.01 uA (tt), 4.58 uA (ss_cold), 5.98 uA (ff_hot).
     - startup, rows ramp_centre and ramp_copy at every corner.
   * - E4
     - IB from 3.4 uA to 7.2 uA, injector 33.5 uA to 71.2 uA.
     - inject_plus, inject_minus
     - IB is a weak-inversion PTAT current plus a VSG/R current, 4.7 uA to
       5.2 uA at the three corners (doc/blocks/keiva_bias.rst lists the
       crossings, two of which miss 4 to 6 uA by at most 0.13 uA).
     - function (injector rows) at every corner; make crossings.
   * - E5
     - Gain error mean -0.88 %, mean - 3 sigma -1.90 %.
     - gain_err
     - The GX sink lost 0.58 uA over the GX swing into the mirror input. Its
       cascode is now held by a floating-gate regulator; the systematic
       error is -0.13 % at tt and -0.39 % at ff_hot.
     - gain (30 samples, -1.21 % to +1.11 %); function at every corner.
   * - E6
     - Least phase margin 46.4 deg at ss_cold, read through pins that add
       lag.
     - stability
     - Pins that follow each node's capacitive ratio (P4). With the
       regulated sink and the new bias the least margin is 51.5 deg.
     - stability at every corner (row stability); make crossings, make
       sensorcap.
   * - E7
     - Power-down current 81 nA taken 10 us after EN falls.
     - ipd
     - None needed: it is the steady state (81.8 nA at 10 us, 83.4 nA at
       100 us and 1 ms, first cut). The datasheet names the leakers and the
       current into OUT.
     - make powerdown (doc/sweeps/powerdown.rst); supply at ff_hot.
   * - E8
     - A supply drop of 0.12 V after release cut the class-AB centre from
       4.8 uA to 1.3 uA.
     - limit of use
     - Measured and stated in the datasheet: a 60 mV drop cuts the centre by
       47 % at tt and 40 % at ff_hot, and the pseudo-resistors restore 2 %
       and 85 % of it within 2 ms. No change of the circuit cuts it without
       a centre-regulation loop, which the plan does not hold.
     - make centre (doc/sweeps/centre.rst).

4. Review of the revised plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An absolute detector window cannot be met with MOS devices.
     - E1
     - No absolute window: the detector trips once a replica of the
       tightest stack regulates, below 1.08 V less its hysteresis at every
       process and temperature run (worst 1.009 V at ss, -40 C).
     - wake_tb over the crossings (doc/blocks/keiva_wake.rst); row
       function_hot_low at tt, ss_cold and ff_hot; make crossings.
   * - P2
     - Reset released during a supply ramp with 0.17 V to 0.30 V still to
       come.
     - ramp_centre, iq
     - The reset is held on the supply-settled condition, and no fixed delay
       runs on an EN edge (wake-up 1.43 us to 1.61 us).
     - startup at every corner (rows ramp_centre and ramp_copy).
   * - P3
     - The current into GX has the asinh shape of the class-AB split and is
       lost from the output.
     - thd_50u
     - The stability bench prints the input loop gain at the centre at
       100 kHz, held to at least 34 dB by the row input_loop_gain (35.0 dB
       to 35.3 dB at the three corners). The model carries the lost current
       as C_GX dV_GX/dt and its THD lies 0.98 dB from the transistors' at tt.
     - stability (row input_loop_gain); thd on the extracted core; model
       (row model_thd).
   * - P4
     - Pins referred to one plate read false lag.
     - stability
     - Each pin is fed through 1 GH from a source that follows its driving
       plate with the node's capacitive ratio, read at 1 MHz. Pin error
       below 0.03 mV.
     - stability (row stability_pins).
   * - P5
     - A timer fault of the wrong unit count moves no figure.
     - faults
     - The second circuit fault is MP7's ratio written as 4 IB
       (tests/faults/mp7_ratio_4ib.patch). It fails the stability row
       (36.6 deg at tt, -50 uA) and moves the model's second pole from
       14.4 MHz to 7.2 MHz and its noise from 48 nA to 18 nA.
     - fault mp7_ratio_4ib in signoff run; model bench with the patch.

5. Review run of the landed design
----------------------------------

The design with the drawn core was run whole and driven with cases that no
bench ran then. The table keeps each finding with its case, the fix and the
run that now covers it. L6, L7 and L8 concern the release and the bias
loop and stay open, and L10 the active window.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Offset at zero input over 30 samples at tt: sigma 1.52 uA, 12 of 30
       beyond 1 uA; -0.5 uA on the nominal ss_cold die. Source and sink
       copied two single-unit references of keiva_bias.
     - function_all under mismatch
     - Source M10 and sink M8 copy one reference path inside keiva_inloop:
       a two-unit PMOS diode, a four-unit PMOS copy and a four-unit NMOS
       diode, in units of 18u/3u and 12u/6u drawn common-centroid with
       dummies. Offset 3 sigma 0.63 uA over 30 samples (schematic).
     - gain with 30 samples (rows offset and gain_err); gain at every
       corner (row offset_nominal); inloop_tb (row inloop_balance);
       fault sink_unit_half_width; make mismatch.
   * - L2
     - IN clamped to VSS until RSTS fell: the 10 pF sensor was recharged
       through the mirror after release, 118 uA to 130 uA of deviation.
     - function, wakeup
     - IN is on VSS only while EN is low. From the EN edge to RSTS a
       two-stage amplifier holds IN at a replica of MP7, and MP7's gate is
       on VDD. The replica runs at 1.33 times MP7's density, and V(IN)
       steps by -0.8 mV to 13.5 mV at release over ±50 uA. RDY still
       follows RSTS and is open under L2's release part.
     - inhold at every corner with ±50 uA (row inhold_step); supply at
       ff_hot (row ipd).
   * - L3
     - 100 us supply ramp with EN high: centre 18 to 34 times too large.
     - iq, class_ab_centre
     - VDD sampled at the end of each reset; a later 25 mV rise repeats the
       reset.
     - ramp, every corner (slow_ramp rows); make ramps.
   * - L4
     - The loop rang with sensors above 20 pF: 40 deg at 20 pF, 34 % to
       80 % overshoot at 33 pF to 100 pF.
     - stability
     - A PMOS follower of GX drives the N battery, with a lead network on
       GX. Margin 54 deg or more at 2 pF and 10 pF at every corner; at
       100 pF 29.7 deg to 36.5 deg, unmet after the attempts in
       doc/attempts.
     - stability at 2 pF and 100 pF (rows stability_csen_2p and
       stability_csen_100p) and 1 nF (stretch); make sensorcap.
   * - L5
     - Copy 1.77 % to 2.74 % of 50 uA at 85 C and 1.08 V.
     - function_hot_low
     - The source into IN lost its cascode, the sink regulator gained an
       aux cascode, and a reset lift holds GX at 0.49 V at 1.08 V. Part of
       the miss was the nominal offset of L1. Copy 0.40 % to 0.64 % at
       tt, ss and ff (schematic); met at sf and fs.
     - function at 85 C and 1.08 V (row function_hot_low); make
       crossings.
   * - L6
     - The bias loop is never shown stable; the loop copies use ideal
       bias lines.
     - stability
     - Open.
     - none yet
   * - L7
     - The start-up row reads the first entry into the 5 % band.
     - startup
     - Open.
     - none yet
   * - L8
     - The transistor-level self-test cannot fail on a wrong pattern.
     - selftest_copy
     - Open.
     - none yet
   * - L9
     - The pin check covered six of nine floating nodes and none of DN2,
       DP2, AN4, AP4 or the sink regulator.
     - stability_pins
     - The check compares every pinned node and every loop's operating
       point, 23 nodes a case, and names the worst node.
     - stability at every corner (row stability_pins); tests of
       pin_error in tests/test_post.py.
   * - L10
     - With +50 uA held at ff_hot the copy fails 2 % before 1 ms.
     - window_copy
     - Open; the datasheet states no window length.
     - none yet: the window bench holds -50 uA only.

6. Review of the second revised plan
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A resistor in series with the GX capacitor cannot hold 45 deg at
       1 nF, because the batteries load GX with about 1.9 pF beside it.
     - stability
     - A buffer of GX drives the N battery, so the lead network sees less
       of the battery load (section 5, L4).
     - make sensorcap; rows stability_csen_2p, stability_csen_100p.
   * - M2
     - A hold of IN at its level cannot run in power-down: it would draw
       about 50 uA from VDD.
     - ipd
     - IN stays on VSS while EN is low; the hold runs from the EN edge to
       RSTS only.
     - supply at ff_hot (row ipd); inhold.
   * - M3
     - A hold within 50 mV moves MP7's current by 45 uA to 75 uA into the
       GX reset.
     - function, class_ab_centre
     - MP7's gate G7 is on VDD while IN is held and returns to VB with
       RSTS; a 0.8 pF capacitor takes its gate charge at release.
     - inhold with ±50 uA; supply (row class_ab_centre).
   * - M4
     - G = 8 with one input unit of today's size misses the gain row.
     - gain modes
     - Open: the gain modes are not built.
     - none yet
   * - M5
     - Unused input units leak into the regulated drain at 85 C.
     - gain modes
     - Open: the gain modes are not built.
     - none yet
