.. ---------------------------------------------------------------------------
.. stability_csen_100p_1.rst -- stability_csen_100p attempt: buffer on both batteries
.. ---------------------------------------------------------------------------

Attempt 1 on stability_csen_100p
================================

Row stability_csen_100p asks for a least phase margin of 45 deg at every
corner with a 100 pF sensor. With the loop compensated on GX alone the
second pole gm7/C_IN falls below crossover, and a resistor in series with
the GX capacitor cannot lift it, because the batteries load GX with about
1.9 pF beside it. A PMOS source follower of GX (160u/0.25u, 8 IB) drove both
batteries, a lead network (5.5 pF with 3 kOhm) sat on GX and MP7 was widened
to 160 um. On its own, with the GX reset at 0.41 VDD, the stability bench
gave 43.8 / 51.8 / 38.2 deg at 100 pF (tt / ss_cold / ff_hot) and 38.35 deg
at ss_cold with 2 pF. Joined with the reference array and the IN hold, the
buffer output rose about 0.9 V at wake-up and pushed charge through Cbat
into VPQ, so the class-AB centre at ss_cold fell to 1.52 uA and the input
loop gain to 27.4 dB, and iq at tt reached 206 uA. Not kept. Recorded in
doc/design_notes.rst, section 1.
