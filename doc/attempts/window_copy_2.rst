.. ---------------------------------------------------------------------------
.. window_copy_2.rst -- window_copy attempt: larger battery
.. ---------------------------------------------------------------------------

Attempt 2 on window_copy
========================

Cbat was raised to 7.3 pF to slow the drift of GX that the gate tunnelling
of MP1 and MP2 causes. The window bench at ff_hot gave 8.6 %, and at ss_cold
the reset no longer settled GX (0.17 V at zero input), so the change was not
kept. Recorded in doc/design_notes.rst, section 1.
