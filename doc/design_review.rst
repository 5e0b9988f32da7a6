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
     - IN is clamped to VSS while EN is low and until RSTS falls; the stored
       state comes from replicas, not from the input.
     - function wakes with -50 uA present; wakeup runs with 10 uA present.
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
     - RSTF ends on IBOK and a supply detector with a 0.3 us minimum, plus
       the power-on delay of R3.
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
     - make sourcecap (doc/sweeps/sourcecap.rst): stability and thd at tt and
       ss_cold with 2, 5, 10 and 20 pF.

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
     - A power-on delay in keiva_wake that outlasts the ramp, used only when
       the supply detector was seen low while EN was high.
     - startup, rows ramp_centre and ramp_copy. Still open at ss_cold: the
       detector compares against the bias current, which is still starting,
       so the delay is not armed and I(MP1) ends near 40 uA. Listed in
       signoff/pending.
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
