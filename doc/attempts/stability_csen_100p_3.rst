.. ---------------------------------------------------------------------------
.. stability_csen_100p_3.rst -- stability_csen_100p attempt: both batteries on a held buffer
.. ---------------------------------------------------------------------------

Attempt 3 on stability_csen_100p
================================

Both batteries went back onto the GX buffer, and the wake-up fault of
attempt 1 was cured at its cause: GB is held near VDD in power-down (a
4u/0.5u PMOS on ENI, and the buffer's drain opened by two stacked 4u/0.5u
NMOS switches), so it falls at wake-up, a direction in which VPQ sources
quickly. VPQ's error when RSTF falls at ss_cold dropped from 39.0 mV to
1.0 mV. The margin at 100 pF was still 31.5 deg (tt) and 26.7 deg (ff_hot),
because without Cbat on GX the loop crosses over higher. With RB1 at 8 kOhm
and 12 kOhm the ff_hot margin at 100 pF reached 45.8 deg and 51.6 deg, but
the loop oscillated at 2 pF (-26.6 deg at ss_cold and -94.8 deg at tt with
8 kOhm), since above the lead zero the loop gain levels at gm(MP1) k RB1,
which must exceed about 3.7 at 100 pF and stay below about 1 at 2 pF. The
held GB also raised ipd at ff_hot to 134 nA. All runs were made on the
schematic (`signoff sim signoff/keiva.toml stability --schematic`). Not
kept: a lead network on GX cannot cover 2 pF to 100 pF with this loop, and
a fixed capacitance on IN or a larger gm7 would be the next step.
