.. ---------------------------------------------------------------------------
.. stability_csen_100p_2.rst -- stability_csen_100p attempt: Cbat on GX
.. ---------------------------------------------------------------------------

Attempt 2 on stability_csen_100p
================================

Cbat went back onto GX and only the N battery stayed on the buffer, which
runs at 6 IB. C1 came down to 3.6 pF for the added Cbat load and the GX
reset to 0.15 VDD plus the lift. Every row of the 10 pF bench is met again
at the three corners, and the margin at 2 pF is 54.3 deg or more, but at
100 pF the least margin is 32.7 / 36.5 / 29.7 deg (tt / ss_cold / ff_hot,
schematic). The worst loop is the input loop at -50 uA: the P side then
carries 55 uA and acts on GX with no buffer between, so its gain is highest
where the IN pole at 100 pF takes the margin. Kept, since it is the only
loop found that meets every other row. Recorded in doc/design_notes.rst,
section 1.
